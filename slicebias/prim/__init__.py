# ==========================================================================
# __init__.py  layout primitives
# ==========================================================================

from slicebias.prim.pnp import pnp_array
from slicebias.prim.guard import guard_ring

__all__ = ["pnp_array", "guard_ring"]
