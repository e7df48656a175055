# ==========================================================================
# mim_layout.py  square cap_mim_m3_1 plate between met3 and met4
# ==========================================================================

import math

from slicebias.cell import new_layout
from slicebias.draw.shapes import Box, label, pin, rect
from slicebias.tech import layers as L
from slicebias.tech import rules as R
from slicebias.tech.rules import snap

# ---------------------------------------------------------------------------
# Plate geometry (um)
# ---------------------------------------------------------------------------
STRAP       = 1.00    # met3 strip left of the plate that carries the bottom pin
PIN_SIDE    = 1.00
RAIL        = 0.40    # met4 rail over one via3 row
RAIL_PITCH  = 16.0    # rail to rail
SPINE       = 1.00    # met4 spine along the right edge that joins the rails


def mim_plate(name, side):
    """capm of side x side on its met3 bottom plate, with via3 up to a met4 top plate.

    Returns (layout, top, marks). The lower left corner of the capm is at
    the origin.
    """
    if side < R.CAPM_WIDTH or side > R.CAPM_MAX_SIDE:
        raise ValueError(f"side must lie from {R.CAPM_WIDTH} to {R.CAPM_MAX_SIDE} um, got {side}")
    layout = new_layout()
    top = layout.create_cell(name)

    # plates
    capm = Box(0.0, 0.0, side, side)
    rect(top, L.CAPM, capm)
    bottom = capm.grow(R.MET3_ENCLOSE_CAPM)
    bottom = Box(bottom.x1 - STRAP, bottom.y1, bottom.x2, bottom.y2)
    rect(top, L.MET3, bottom)

    # Magic counts met4 over met3 as wiring capacitance even where the capm
    # plate lies between them: a full met4 plate added 4.3% to the extracted
    # value. Rails and a spine leave 0.6% on 2 pF and 1.5% on 0.2 pF.
    usable = capm.grow(-R.CAPM_ENCLOSE_VIA3)
    spine = Box(capm.x2 - SPINE, capm.y1, capm.x2, capm.y2)
    rect(top, L.MET4, spine)
    for y in _rail_centres(usable):
        rail = Box(capm.x1, y - RAIL / 2, capm.x2, y + RAIL / 2)
        rect(top, L.MET4, rail)
        _via3_array(top, Box(usable.x1, y - R.VIA3_SIZE / 2, usable.x2, y + R.VIA3_SIZE / 2))

    # pins
    pin(top, "met3", "bottom", Box(bottom.x1, capm.cy - PIN_SIDE / 2,
                                   bottom.x1 + STRAP, capm.cy + PIN_SIDE / 2))
    top_pin = Box(capm.x2 - PIN_SIDE, capm.cy - PIN_SIDE / 2, capm.x2, capm.cy + PIN_SIDE / 2)
    rect(top, L.MET4_PIN, top_pin)
    label(top, "met4", "top", top_pin.cx, top_pin.cy, spec=L.MET4_PIN)

    # a lone plate has no guard ring or dummy to mark
    marks = []
    return layout, top, marks


def _rail_centres(usable):
    """Rail centres spread evenly over the plate, at least one."""
    count = max(1, int(math.floor((usable.height - RAIL) / RAIL_PITCH)) + 1)
    if count == 1:
        return [snap(usable.cy)]
    step = (usable.height - RAIL) / (count - 1)
    return [snap(usable.y1 + RAIL / 2 + index * step) for index in range(count)]


def _via3_array(cell, usable):
    """Centred via3 array at minimum pitch inside `usable`."""
    pitch = R.VIA3_SIZE + R.VIA3_SPACE
    count_x = int(math.floor((usable.width + R.VIA3_SPACE) / pitch + 1e-9))
    count_y = int(math.floor((usable.height + R.VIA3_SPACE) / pitch + 1e-9))
    if count_x < 1 or count_y < 1:
        raise ValueError(f"via3 does not fit in {usable}")
    x0 = snap(usable.cx - (count_x * pitch - R.VIA3_SPACE) / 2)
    y0 = snap(usable.cy - (count_y * pitch - R.VIA3_SPACE) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = x0 + i * pitch
            y = y0 + j * pitch
            rect(cell, L.VIA3, Box(x, y, x + R.VIA3_SIZE, y + R.VIA3_SIZE))
