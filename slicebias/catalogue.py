# ==========================================================================
# catalogue.py  cells built for each sign-off configuration
# ==========================================================================

from slicebias import prim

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

CONFIGS = {"prim": PRIM}
NOT_BUILT = {"ptat": "ptat_ref has no schematic or layout yet"}
