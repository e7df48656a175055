# ==========================================================================
# pnp.py  common-centroid array of vertical PNP units
# ==========================================================================

import klayout.db as db

from slicebias.cell import Cell, new_layout
from slicebias.draw.shapes import (Box, centred, dbu_box, rect, ring, ring_cuts, contact_array,
                                   via_stack, pin)
from slicebias.netlist.spice import Device, subckt
from slicebias.tech import layers as L
from slicebias.tech import rules as R

MODEL = "sky130_fd_pr__pnp_05v5_W0p68L0p68"

# ---------------------------------------------------------------------------
# Unit geometry
# ---------------------------------------------------------------------------
EMITTER      = 0.68    # sets the model's emitter area of 0.4624 um2
EMITTER_GAP  = 0.40    # emitter edge to base tap edge
BASE_TAP     = 0.41    # base tap line width, licon.7 on both sides
PITCH        = EMITTER + 2 * EMITTER_GAP + BASE_TAP
MARKER_GAP   = 0.20    # keeps each unit's PNP marker a region of its own
COLLECTOR_GAP = 0.30   # n-well edge to collector tap
COLLECTOR_TAP = 0.41
TIE_WIDTH    = 0.30    # li strap of a dummy emitter to its base
STRAP        = 0.68    # met2 and met3 strap width

PATTERNS = {"centroid3x3": 3, "centroid5x5": 5}


def _order(size):
    """Units around the centre, nearest first, in symmetric groups."""
    centre = size // 2
    units = [(i, j) for i in range(size) for j in range(size) if (i, j) != (centre, centre)]

    def key(unit):
        di, dj = unit[0] - centre, unit[1] - centre
        ring_index = max(abs(di), abs(dj))
        corner = abs(di) == abs(dj)
        return (ring_index, corner, -dj, di)

    return sorted(units, key=key)


def centred_ratios(pattern):
    """Ratios whose units share the centroid of the 1x unit."""
    size = PATTERNS[pattern]
    centre = size // 2
    order = _order(size)
    found = []
    for ratio in range(1, size * size):
        units = order[:ratio]
        if sum(i - centre for i, _ in units) == 0 and sum(j - centre for _, j in units) == 0:
            found.append(ratio)
    return found


def assign(ratio, pattern):
    """Map each core unit (column, row) to 'e1', 'e0' or 'dummy'."""
    if not isinstance(pattern, str) or pattern not in PATTERNS:
        raise ValueError(f"unknown pattern {pattern!r}; known: {', '.join(PATTERNS)}")
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)):
        raise TypeError(f"ratio must be a whole number of units, got {ratio!r}")
    size = PATTERNS[pattern]
    if not 1 <= ratio <= size * size - 1 or int(ratio) != ratio:
        raise ValueError(f"ratio {ratio} does not fit pattern {pattern}")
    ratio = int(ratio)
    allowed = centred_ratios(pattern)
    if ratio not in allowed:
        raise ValueError(f"ratio {ratio} cannot share the 1x unit's centroid in {pattern}; "
                         f"ratios that can: {', '.join(map(str, allowed))}")
    centre = size // 2
    roles = {(i, j): "dummy" for i in range(size) for j in range(size)}
    roles[(centre, centre)] = "e1"
    for unit in _order(size)[:ratio]:
        roles[unit] = "e0"
    return roles


def pnp_array(ratio=8, pattern="centroid3x3", dummies=True):
    """Array of pnp_05v5 units: 1x at the centre, `ratio` units around it.

    Ports are e0 (the ratio side), e1 (the 1x unit), b (the shared n-well
    base) and vss (the substrate collector).
    """
    if not isinstance(dummies, bool):
        raise TypeError(f"dummies must be True or False, got {dummies!r}")
    roles = assign(ratio, pattern)
    ratio = int(ratio)
    core = PATTERNS[pattern]
    border = 1 if dummies else 0
    size = core + 2 * border
    grid = {}
    for i in range(size):
        for j in range(size):
            inner = (i - border, j - border)
            grid[(i, j)] = roles.get(inner, "dummy")
    name = f"pnp_array_r{ratio}_c{core}x{core}" + ("" if dummies else "_nd")

    layout = new_layout()
    top = layout.create_cell(name)
    marks = []

    def centre_of(i, j):
        return (i * PITCH, j * PITCH)

    # base mesh of n-tap lines between units
    low = -PITCH / 2 - BASE_TAP / 2
    high = (size - 0.5) * PITCH + BASE_TAP / 2
    span = Box(low, low, high, high)
    for k in range(size + 1):
        at = (k - 0.5) * PITCH
        rect(top, L.TAP, Box(at - BASE_TAP / 2, low, at + BASE_TAP / 2, high))
        rect(top, L.TAP, Box(low, at - BASE_TAP / 2, high, at + BASE_TAP / 2))
        rect(top, L.LI, Box(at - BASE_TAP / 2, low, at + BASE_TAP / 2, high))
        rect(top, L.LI, Box(low, at - BASE_TAP / 2, high, at + BASE_TAP / 2))
    for k in range(size + 1):
        at = (k - 0.5) * PITCH
        for m in range(size):
            lo = (m - 0.5) * PITCH + BASE_TAP / 2
            hi = (m + 0.5) * PITCH - BASE_TAP / 2
            contact_array(top, "licon", Box(at - BASE_TAP / 2, lo, at + BASE_TAP / 2, hi),
                          R.TAP_ENCLOSE_LICON)
            contact_array(top, "licon", Box(lo, at - BASE_TAP / 2, hi, at + BASE_TAP / 2),
                          R.TAP_ENCLOSE_LICON)

    # base port on a met1 ring over the outer tap lines
    ring(top, L.MET1, span, BASE_TAP)
    for k in (0, size):
        at = (k - 0.5) * PITCH
        for m in range(size):
            lo = (m - 0.5) * PITCH + BASE_TAP / 2
            hi = (m + 0.5) * PITCH - BASE_TAP / 2
            contact_array(top, "mcon", Box(at - BASE_TAP / 2, lo, at + BASE_TAP / 2, hi),
                          R.MET1_ENCLOSE_MCON)
            contact_array(top, "mcon", Box(lo, at - BASE_TAP / 2, hi, at + BASE_TAP / 2),
                          R.MET1_ENCLOSE_MCON)

    # implants and well
    implant = span.grow(R.IMPLANT_ENCLOSE_TAP)
    nwell = span.grow(R.NWELL_ENCLOSE_NTAP)
    rect(top, L.NWELL, nwell)
    emitter_implants = []
    for (i, j) in grid:
        cx, cy = centre_of(i, j)
        emitter_implants.append(centred(cx, cy, EMITTER + EMITTER_GAP))
    nsdm = db.Region(dbu_box(implant))
    for b in emitter_implants:
        nsdm -= db.Region(dbu_box(b))
        rect(top, L.PSDM, b)
    top.shapes(layout.layer(*L.NSDM)).insert(nsdm)

    # emitters, markers and dummy ties
    emitters = {}
    for (i, j), role in sorted(grid.items()):
        cx, cy = centre_of(i, j)
        emitter = centred(cx, cy, EMITTER)
        emitters[(i, j)] = emitter
        rect(top, L.DIFF, emitter)
        rect(top, L.LI, emitter)
        contact_array(top, "licon", emitter, R.DIFF_ENCLOSE_LICON + 0.025)
        rect(top, L.PNP, centred(cx, cy, PITCH - MARKER_GAP))
        if role != "dummy":
            marks.append({"name": f"base_{i}_{j}", "kind": "contacts", "layer": "licon",
                          "boxes": [segment.as_list() for segment in _base_segments(i, j)]})
        if role == "dummy":
            tie = Box(cx - TIE_WIDTH / 2, cy, cx + TIE_WIDTH / 2, cy - PITCH / 2)
            rect(top, L.LI, tie)
            marks.append({"name": f"dummy_{i}_{j}", "kind": "dummy", "device": "pnp",
                          "box": emitter.as_list()})
        else:
            via_stack(top, emitter, "li", "met2")

    # e0 straps on met2: every row that holds an e0 unit, outer columns joined
    e0_units = [unit for unit, role in grid.items() if role == "e0"]
    rows = sorted({j for _, j in e0_units})
    columns = [i for i, _ in e0_units]
    left, right = min(columns), max(columns)
    centre = size // 2
    for j in rows:
        in_row = sorted(i for i, jj in e0_units if jj == j)
        runs = _runs(in_row, skip=centre if j == centre else None)
        for first, last in runs:
            x1, y = centre_of(first, j)
            x2, _ = centre_of(last, j)
            rect(top, L.MET2, Box(x1 - STRAP / 2, y - STRAP / 2, x2 + STRAP / 2, y + STRAP / 2))
    for i in sorted({left, right}):
        x, _ = centre_of(i, 0)
        y1 = centre_of(0, rows[0])[1]
        y2 = centre_of(0, rows[-1])[1]
        rect(top, L.MET2, Box(x - STRAP / 2, y1 - STRAP / 2, x + STRAP / 2, y2 + STRAP / 2))

    # collector ring outside the well
    collector = nwell.grow(COLLECTOR_GAP + COLLECTOR_TAP)
    ring(top, L.TAP, collector, COLLECTOR_TAP)
    ring(top, L.LI, collector, COLLECTOR_TAP)
    ring(top, L.MET1, collector, COLLECTOR_TAP)
    outer_implant = collector.grow(R.IMPLANT_ENCLOSE_TAP)
    psdm = db.Region(dbu_box(outer_implant)) - db.Region(dbu_box(implant))
    top.shapes(layout.layer(*L.PSDM)).insert(psdm)
    ring_cuts(top, collector, COLLECTOR_TAP)
    marks.append({"name": "collector_taps", "kind": "collector", "box": collector.as_list()})
    marks.append({"name": "unit_order", "kind": "order", "primitive": "pnp_array",
                  "cell": name, "ratio": ratio, "pattern": pattern})

    # ports: e1 escapes left on met3, e0 right on met2
    cx, cy = centre_of(centre, centre)
    via_stack(top, emitters[(centre, centre)], "met2", "met3")
    escape = outer_implant.x1 - 0.5
    e1_wire = Box(escape, cy - STRAP / 2, cx + STRAP / 2, cy + STRAP / 2)
    rect(top, L.MET3, e1_wire)
    pin(top, "met3", "e1", Box(escape, cy - STRAP / 2, escape + STRAP, cy + STRAP / 2))

    x_right, _ = centre_of(right, 0)
    y_row = centre_of(0, rows[0])[1]
    exit_x = outer_implant.x2 + 0.5
    rect(top, L.MET2, Box(x_right, y_row - STRAP / 2, exit_x, y_row + STRAP / 2))
    pin(top, "met2", "e0", Box(exit_x - STRAP, y_row - STRAP / 2, exit_x, y_row + STRAP / 2))

    pin(top, "met1", "b", Box(span.x1, span.cy - 0.2, span.x1 + BASE_TAP, span.cy + 0.2))
    pin(top, "met1", "vss", Box(collector.x1, collector.cy - 0.2,
                                collector.x1 + COLLECTOR_TAP, collector.cy + 0.2))

    # schematic
    devices = []
    count = {"e0": 0, "dummy": 0}
    for (i, j), role in sorted(grid.items(), key=lambda item: (item[0][1], item[0][0])):
        if role == "e1":
            devices.append(Device("XQ1", ["vss", "b", "e1"], MODEL))
        elif role == "e0":
            count["e0"] += 1
            devices.append(Device(f"XQ0_{count['e0']}", ["vss", "b", "e0"], MODEL))
        else:
            count["dummy"] += 1
            devices.append(Device(f"XQD_{count['dummy']}", ["vss", "b", "b"], MODEL))
    ports = ["e0", "e1", "b", "vss"]
    netlist = subckt(name, ports, devices)
    return Cell(name, ports, netlist, layout, top, marks)


def _base_segments(i, j):
    """The four base tap segments that bound unit (i, j), between crossings."""
    left, right = (i - 0.5) * PITCH, (i + 0.5) * PITCH
    bottom, top = (j - 0.5) * PITCH, (j + 0.5) * PITCH
    half = BASE_TAP / 2
    return [
        Box(left - half, bottom + half, left + half, top - half),
        Box(right - half, bottom + half, right + half, top - half),
        Box(left + half, bottom - half, right - half, bottom + half),
        Box(left + half, top - half, right - half, top + half),
    ]


def _runs(indices, skip=None):
    """Runs of consecutive column indices, broken at `skip`."""
    runs = []
    for index in indices:
        if index == skip:
            continue
        if runs and index == runs[-1][1] + 1:
            runs[-1] = (runs[-1][0], index)
        else:
            runs.append((index, index))
    return runs

