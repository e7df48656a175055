# ==========================================================================
# __init__.py  bias blocks
# ==========================================================================

from slicebias.blocks.cp import cp_core
from slicebias.blocks.ptat import ptat_ref

__all__ = ["cp_core", "ptat_ref"]
