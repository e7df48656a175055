# ==========================================================================
# mirror_layout.py  common-centroid row of 5 V mirror fingers
# ==========================================================================

from slicebias.cell import new_layout
from slicebias.draw.shapes import Box, pin, rect
from slicebias.prim.guard import RING_WIDTH
from slicebias.prim.mos_layout import TOP, finger, finger_width, frame, via1
from slicebias.tech import layers as L
from slicebias.tech import rules as R
from slicebias.tech.rules import snap

# ---------------------------------------------------------------------------
# Row and bus geometry (um)
# ---------------------------------------------------------------------------
FINGER_SPACE = R.MV_DIFF_SPACE    # one diffusion island per finger
BUS          = 0.40               # met2 bus of one net
BUS_SPACE    = 0.30
BUS_GAP      = 0.40               # diffusion or gate head to the nearest bus
PIN_LENGTH   = 0.50

DUMMY = -1


# ===========================================================================
# Placement
# ===========================================================================

def placement(ratios):
    """Output index of each unit slot, left to right.

    One unit of each output with an odd count goes to the middle slots,
    the first of them on the centre slot when the total is odd; the
    remaining units go out in symmetric pairs, interleaved so that each
    output's pairs spread over the row.
    """
    total = sum(ratios)
    slots = [None] * total
    middle = total // 2
    if total % 2:
        rings = [(middle, middle)] + [(middle - d, middle + d) for d in range(1, middle + 1)]
    else:
        rings = [(middle - 1 - d, middle + d) for d in range(middle)]

    singles = [index for index, ratio in enumerate(ratios) if ratio % 2]
    remaining = [ratio // 2 for ratio in ratios]
    cursor = 0
    if total % 2:
        slots[middle] = singles.pop(0)
        cursor = 1
    while singles:
        left, right = rings[cursor]
        slots[left], slots[right] = singles.pop(0), singles.pop(0)
        cursor += 1

    pairs = [ratio // 2 for ratio in ratios]
    for left, right in rings[cursor:]:
        output = max((index for index in range(len(ratios)) if remaining[index]),
                     key=lambda index: (remaining[index] / pairs[index], ratios[index], -index))
        remaining[output] -= 1
        slots[left] = slots[right] = output
    return slots


def source_side(slot, total):
    """Column (0 left, 1 right) of the source: away from the row's centre."""
    return 1 if 2 * slot > total - 1 else 0


# ===========================================================================
# Drawing
# ===========================================================================

def draw(name, dev, w, l, ratios, gates, dummies):
    """Layout of the mirror: (layout, top cell, marks).

    `gates` names the gate net of each output. Gate nets run on met2 buses
    above the row, source and drains on met2 buses below it.
    """
    slots = placement(ratios)
    total = len(slots)
    row = ([DUMMY] if dummies else []) + slots + ([DUMMY] if dummies else [])
    offset = 1 if dummies else 0
    groups = list(dict.fromkeys(gates))
    drains = [f"d{index}" for index in range(len(ratios))]

    layout = new_layout()
    top = layout.create_cell(name)
    marks = []

    # fingers
    pitch = finger_width(l) + FINGER_SPACE
    fingers = [finger(top, dev, w, l, index * pitch, 0.0, TOP) for index in range(len(row))]
    span = Box(fingers[0].diff.x1, fingers[0].polys[0].y1, fingers[-1].diff.x2,
               fingers[-1].heads[0].y2)

    # buses: gate nets above, source then drains below
    def bus(level, above):
        if above:
            y1 = span.y2 + BUS_GAP + level * (BUS + BUS_SPACE)
        else:
            y1 = -BUS_GAP - BUS - level * (BUS + BUS_SPACE)
        return Box(span.x1, y1, span.x2, y1 + BUS)

    buses = {net: bus(level, True) for level, net in enumerate(groups)}
    buses.update({net: bus(level, False) for level, net in enumerate(["s"] + drains)})
    for net, b in buses.items():
        rect(top, L.MET2, b)
        pin(top, "met2", net, Box(b.x1, b.y1, b.x1 + PIN_LENGTH, b.y2))
    core = Box(span.x1, buses[drains[-1]].y1, span.x2, buses[groups[-1]].y2)
    ring = frame(top, dev, core, "b")
    marks.append(ring.mark)

    # unit taps and gates to their buses
    for position, output in enumerate(row):
        f = fingers[position]
        head = f.heads[0]
        if output == DUMMY:
            _riser(top, head.cx, head.y1, ring.inner.y2 + RING_WIDTH / 2)
            for strap in f.straps:
                _riser(top, strap.cx, ring.inner.y1 - RING_WIDTH / 2, strap.y2)
            marks.append({"name": "dummy_left" if position == 0 else "dummy_right",
                          "kind": "dummy", "device": dev, "box": f.diff.as_list()})
            continue

        gate_bus = buses[gates[output]]
        _riser(top, head.cx, head.y1, gate_bus.cy + R.VIA1_LANDING / 2)
        via1(top, head.cx, gate_bus.cy)
        source = source_side(position - offset, total)
        for column, strap in enumerate(f.straps):
            net_bus = buses["s" if column == source else drains[output]]
            _riser(top, strap.cx, net_bus.cy - R.VIA1_LANDING / 2, strap.y2)
            via1(top, strap.cx, net_bus.cy)
        marks.append({"name": f"taps_{position}", "kind": "contacts", "layer": "licon",
                      "boxes": [column.as_list() for column in f.columns]})
    return layout, top, marks


def _riser(cell, cx, y1, y2):
    """Vertical met1 wire as wide as a via1 landing, centred on the grid."""
    cx = snap(cx)
    rect(cell, L.MET1, Box(cx - R.VIA1_LANDING / 2, y1, cx + R.VIA1_LANDING / 2, y2))
