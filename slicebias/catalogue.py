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
}

# ptat configuration
PTAT = {
    "ptat_ref": lambda: blocks.ptat_ref(i_out=5e-6, supply=3.3, viref_filter=True),
}

CONFIGS = {"prim": PRIM, "ptat": PTAT}

# cells that declare no marks, with the reason the marks check prints
NO_MARKS = {}
NOT_BUILT = {}
