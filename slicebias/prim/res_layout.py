# ==========================================================================
# res_layout.py  straight poly resistor strips in a tap ring
# ==========================================================================

import math

from slicebias.cell import new_layout
from slicebias.draw.shapes import Box, contact_array, pin, rect, ring, ring_cuts
from slicebias.prim.guard import RING_WIDTH
from slicebias.tech import layers as L
from slicebias.tech import rules as R
from slicebias.tech.rules import snap

IMPLANTS = {"res_high_po": L.RPM, "res_xhigh_po": L.URPM}

# ---------------------------------------------------------------------------
# Strip, band and ring geometry (um)
# ---------------------------------------------------------------------------
# poly.res starts at the inner end of each contact slot. Magic counts the
# 0.08 um beyond that as head and adds 0.16 back to l, so l is the length of
# poly.res.
HEAD        = R.RES_LICON_LENGTH + R.POLY_ENCLOSE_RES_LICON
HEAD_LI     = HEAD + R.LI_ENCLOSE_LICON
STRIP_SPACE = R.RES_POLY_SPACE
BAND        = 0.32     # met1 landing of one mcon row or one via1
BAND_GAP    = 0.20
BAND_MARGIN = 0.08     # head end to the outer band
PORT_WIDTH  = 0.32
ESCAPE      = 0.50     # port wire beyond the ring
PIN_LENGTH  = 0.50

BOTTOM, TOP = 0, 1


# ===========================================================================
# Placement and series chain
# ===========================================================================

def placement(segments, interdigitate):
    """Column of each series segment, in chain order from a to b.

    With `interdigitate` the first half (a to m) takes the even columns and
    the second half (m to b) the odd ones.
    """
    if not interdigitate:
        return list(range(segments))
    half = segments // 2
    return [2 * index for index in range(half)] + [2 * index + 1 for index in range(half)]


def chain(segments, interdigitate):
    """Joins and ports of the series chain, each at a head of a column.

    Segment 0 enters at its bottom head and every segment leaves at the
    opposite head. Returns the joins as (side, first column, last column,
    net or None) and the ports as {name: (side, column)}; the joint m is a
    join that carries the port.
    """
    columns = placement(segments, interdigitate)
    joins = []
    side = BOTTOM
    for index in range(segments - 1):
        side = 1 - side
        net = "m" if interdigitate and index == segments // 2 - 1 else None
        first, last = sorted((columns[index], columns[index + 1]))
        joins.append((side, first, last, net))
    ports = {"a": (BOTTOM, columns[0]), "b": (1 - side, columns[-1])}
    return joins, ports


def _bands(spans):
    """Band index of each (side, first, last) span; spans that share a column
    on one side take different bands."""
    taken = {}
    bands = []
    for side, first, last in spans:
        band = 0
        while any(side == other_side and first <= other_last and other_first <= last
                  for other_side, other_first, other_last in taken.get(band, [])):
            band += 1
        taken.setdefault(band, []).append((side, first, last))
        bands.append(band)
    return bands


# ===========================================================================
# Drawing
# ===========================================================================

def draw(name, dev, width, length, segments, interdigitate, dummies):
    """Layout of the array: (layout, top cell, marks)."""
    implant = IMPLANTS[dev]
    joins, ports = chain(segments, interdigitate)
    offset = 1 if dummies else 0
    count = segments + 2 * offset
    pitch = width + STRIP_SPACE
    height = length + 2 * HEAD

    layout = new_layout()
    top = layout.create_cell(name)
    marks = []

    def strip(column):
        x = (column + offset) * pitch
        return Box(x, 0.0, x + width, height)

    def head(column, side):
        s = strip(column)
        if side == BOTTOM:
            return Box(s.x1, 0.0, s.x2, HEAD_LI)
        return Box(s.x1, height - HEAD_LI, s.x2, height)

    def band(side, index, first, last):
        """met1 band `index` of a side, across the heads of columns first to last."""
        step = index * (BAND + BAND_GAP)
        if side == BOTTOM:
            y1 = BAND_MARGIN + step
        else:
            y1 = height - BAND_MARGIN - step - BAND
        if step + BAND + BAND_MARGIN > HEAD_LI:
            raise ValueError(f"{name}: the heads hold too few met1 bands for this chain")
        return Box(strip(first).x1, y1, strip(last).x2, y1 + BAND)

    # strips, with a dummy at each end
    for column in range(-offset, segments + offset):
        s = strip(column)
        rect(top, L.POLY, s)
        body = Box(s.x1, HEAD, s.x2, HEAD + length)
        rect(top, L.POLYRES, body)
        heads = []
        for side in (BOTTOM, TOP):
            h = head(column, side)
            rect(top, L.LI, h)
            _slots(top, s, HEAD - R.RES_LICON_LENGTH if side == BOTTOM else HEAD + length)
            heads.append(h.as_list())
        marks.append({"name": f"heads_{column + offset}", "kind": "contacts", "layer": "licon",
                      "boxes": heads})
        if column in (-1, segments):
            marks.append({"name": "dummy_left" if column < 0 else "dummy_right",
                          "kind": "dummy", "device": dev, "box": s.as_list()})

    # implants over every strip
    array = Box(0.0, 0.0, count * pitch - STRIP_SPACE, height)
    resistor = array.grow(R.RPM_ENCLOSE_RES)
    if resistor.width < R.RPM_WIDTH:
        resistor = resistor.grow((R.RPM_WIDTH - resistor.width) / 2, 0.0)
    rect(top, implant, resistor)
    rect(top, L.NPC, array.grow(R.NPC_ENCLOSE_RES))

    # joins and ports in met1 bands across the heads
    spans = [(side, first, last) for side, first, last, _ in joins]
    spans += [(side, column, column) for side, column in ports.values()]
    bands = _bands(spans)
    landings = {}
    for (side, first, last), index in zip(spans, bands):
        landing = band(side, index, first, last)
        rect(top, L.MET1, landing)
        for column in {first, last}:
            contact_array(top, "mcon", band(side, index, column, column), R.MET1_ENCLOSE_MCON)
        landings[(side, first, last)] = landing

    # tap ring on sub
    inner = array.grow(R.RES_POLY_SPACE)
    outer = inner.grow(RING_WIDTH)
    for spec in (L.TAP, L.LI, L.MET1):
        ring(top, spec, outer, RING_WIDTH)
    ring_cuts(top, outer, RING_WIDTH)
    rect(top, L.PSDM, outer.grow(R.IMPLANT_ENCLOSE_TAP))
    marks.append({"name": "guard_psub", "kind": "guard_ring", "ring": "psub", "net": "sub",
                  "target": resistor.as_list(), "outer": outer.as_list(),
                  "inner": inner.as_list()})

    # dummy heads tied to the ring in li
    if dummies:
        for column in (-1, segments):
            for side in (BOTTOM, TOP):
                h = head(column, side)
                if column < 0:
                    rect(top, L.LI, Box(inner.x1, h.y1, h.x2, h.y2))
                else:
                    rect(top, L.LI, Box(h.x1, h.y1, inner.x2, h.y2))

    # ports on met2 out through the ring
    for net, (side, column) in ports.items():
        _port(top, net, side, landings[(side, column, column)], outer)
    for side, first, last, net in joins:
        if net:
            _port(top, net, side, landings[(side, first, last)], outer)
    pin(top, "met1", "sub", Box(outer.x1, outer.cy - 0.2, outer.x1 + RING_WIDTH, outer.cy + 0.2))
    return layout, top, marks


def _slots(cell, strip, y):
    """Row of licon slots across `strip`, each 2.0 um long from `y` up."""
    usable = strip.width - 2 * R.POLY_ENCLOSE_RES_LICON
    step = R.RES_LICON_WIDTH + R.RES_LICON_SPACE
    count = max(1, math.floor((usable + R.RES_LICON_SPACE) / step + 1e-9))
    span = count * R.RES_LICON_WIDTH + (count - 1) * R.RES_LICON_SPACE
    x0 = snap(strip.cx - span / 2)
    for index in range(count):
        x = x0 + index * step
        rect(cell, L.LICON, Box(x, y, x + R.RES_LICON_WIDTH, y + R.RES_LICON_LENGTH))


def _port(cell, net, side, landing, outer):
    """via1 at the middle of a met1 landing and a met2 wire out past the ring,
    pinned at its end."""
    x = landing.cx
    via = Box(x - PORT_WIDTH / 2, landing.y1, x + PORT_WIDTH / 2, landing.y2)
    rect(cell, L.MET2, via)
    contact_array(cell, "via1", via, max(R.MET1_ENCLOSE_VIA1, R.MET2_ENCLOSE_VIA1))
    if side == BOTTOM:
        end = outer.y1 - ESCAPE
        rect(cell, L.MET2, Box(via.x1, end, via.x2, via.y2))
        pin(cell, "met2", net, Box(via.x1, end, via.x2, end + PIN_LENGTH))
    else:
        end = outer.y2 + ESCAPE
        rect(cell, L.MET2, Box(via.x1, via.y1, via.x2, end))
        pin(cell, "met2", net, Box(via.x1, end - PIN_LENGTH, via.x2, end))
