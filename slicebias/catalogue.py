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
}

# ptat configuration
PTAT = {
    "ptat_ref": lambda: blocks.ptat_ref(i_out=5e-6, supply=3.3, viref_filter=True),
}

CONFIGS = {"prim": PRIM, "ptat": PTAT}

# cells that declare no marks, with the reason the marks check prints
NO_MARKS = {
    "mim_cap_2pf":   "a lone MIM plate has no guard ring, dummy or contact row to declare",
    "mim_cap_1pf":   "a lone MIM plate has no guard ring, dummy or contact row to declare",
    "mim_cap_0p2pf": "a lone MIM plate has no guard ring, dummy or contact row to declare",
}
NOT_BUILT = {}
