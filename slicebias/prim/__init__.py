# ==========================================================================
# __init__.py  layout primitives
# ==========================================================================

from slicebias.prim.pnp import pnp_array
from slicebias.prim.guard import guard_ring
from slicebias.prim.mos import mirror, mos, pair
from slicebias.prim.passive import mim_cap, res_array

__all__ = ["pnp_array", "guard_ring", "mirror", "pair", "mos", "res_array", "mim_cap"]
