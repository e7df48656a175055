# ==========================================================================
# catalogue.py  cells built for each sign-off configuration
# ==========================================================================

from slicebias import blocks, prim

# prim configuration
PRIM = {
    "pnp_array_r8_c3x3_psub":
        lambda: prim.guard_ring(around=prim.pnp_array(ratio=8, pattern="centroid3x3", dummies=True),
                                kind="psub"),
    "pnp_array_r24_c5x5_psub":
        lambda: prim.guard_ring(around=prim.pnp_array(ratio=24, pattern="centroid5x5", dummies=True),
                                kind="psub"),
    "pnp_array_r8_c3x3_nwell":
        lambda: prim.guard_ring(around=prim.pnp_array(ratio=8, pattern="centroid3x3", dummies=True),
                                kind="nwell"),
    "res_high_po_w1p41_l5p49_s8_i":
        lambda: prim.res_array("res_high_po", 8, interdigitate=True, width=1.41, length=5.49),
    "res_xhigh_po_w0p69_l19p81_s8":
        lambda: prim.res_array("res_xhigh_po", 8, interdigitate=False, width=0.69, length=19.81),
    "res_high_po_w0p69_l10_s4":
        lambda: prim.res_array("res_high_po", 4, interdigitate=False, width=0.69, length=10.0),
    "res_xhigh_po_w0p69_l15p85_s2":
        lambda: prim.res_array("res_xhigh_po", 2, interdigitate=False, width=0.69, length=15.85),
    "mim_cap_2pf":   lambda: prim.mim_cap(2e-12),
    "mim_cap_1pf":   lambda: prim.mim_cap(1e-12),
    "mim_cap_0p2pf": lambda: prim.mim_cap(0.2e-12),
    "mim_cap_1p8pf": lambda: prim.mim_cap(1.8e-12),
    "mirror_p_w6_l12_r1_1_1_1_g2_t18_t9_t10_t0":
        lambda: prim.mirror("pfet_g5v0d10v5", ratios=(1, 1, 1, 1), dummies=True,
                            gates=("viref", "viref", "viref", "vbias"), w=6.0, l=12.0,
                            names=("T18", "T9", "T10", "T0")),
    "mirror_n_w6_l16_r1_1_g1_t12_t13":
        lambda: prim.mirror("nfet_g5v0d10v5", ratios=(1, 1), dummies=True, w=6.0, l=16.0,
                            names=("T12", "T13")),
    "mirror_p_w2_l4_r1_2_4_g1":
        lambda: prim.mirror("pfet_g5v0d10v5", ratios=(1, 2, 4), w=2.0, l=4.0),
    "mirror_n_w4_l8_r1_1_g1":
        lambda: prim.mirror("nfet_g5v0d10v5", ratios=(1, 1), w=4.0, l=8.0),
    "pair_p_w100_l8_u4_t1_t4":
        lambda: prim.pair("pfet_g5v0d10v5", w=100.0, l=8.0, units=4, names=("T1", "T4")),
    "pair_n_w8_l2_u4":
        lambda: prim.pair("nfet_g5v0d10v5", w=8.0, l=2.0, units=4),
    "mos_n_w3_l4":        lambda: prim.mos("nfet_g5v0d10v5", w=3.0, l=4.0),
    "mos_n_w0p42_l20_s4": lambda: prim.mos("nfet_g5v0d10v5", w=0.42, l=20.0, series=4),
    "mos_p_w2_l1":        lambda: prim.mos("pfet_g5v0d10v5", w=2.0, l=1.0),
    "mos_p_w3_l8":        lambda: prim.mos("pfet_g5v0d10v5", w=3.0, l=8.0),
}

# ptat configuration
PTAT = {
    "ptat_ref": lambda: blocks.ptat_ref(i_out=5e-6, supply=3.3, viref_filter=True),
}

# cp configuration, with its reference
CP = {
    "ptat_ref": PTAT["ptat_ref"],
    "cp_core":  lambda: blocks.cp_core(i_cp=20e-6, supply=3.3),
}

CONFIGS = {"prim": PRIM, "ptat": PTAT, "cp": CP}

# cells that declare no marks, with the reason the marks check prints
NO_MARKS = {
    "mim_cap_2pf":   "a lone MIM plate has no guard ring, dummy or contact row to declare",
    "mim_cap_1pf":   "a lone MIM plate has no guard ring, dummy or contact row to declare",
    "mim_cap_0p2pf": "a lone MIM plate has no guard ring, dummy or contact row to declare",
    "mim_cap_1p8pf": "a lone MIM plate has no guard ring, dummy or contact row to declare",
}
NOT_BUILT = {}

# blocks whose build also draws a picture of the layout, for the datasheet
PICTURES = {"ptat_ref"}

# blocks whose build also compiles a Verilog-A model, source and OSDI name
MODELS = {"ptat_ref": ("va/ptat_ref.va", "ptat_ref.osdi")}

# blocks whose build also writes the hand-over views: LEF abstract, xschem symbol
VIEWS = {"ptat_ref"}
