# ==========================================================================
# __init__.py  drawing helpers on klayout.db cells
# ==========================================================================

from slicebias.draw.shapes import (box, rect, ring, contact_array, ring_cuts,
                                   via_stack, label, pin, dbu_box)

__all__ = ["box", "rect", "ring", "contact_array", "ring_cuts", "via_stack",
           "label", "pin", "dbu_box"]
