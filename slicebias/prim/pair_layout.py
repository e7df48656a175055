# ==========================================================================
# pair_layout.py  cross-coupled pair and single or series 5 V MOS
# ==========================================================================

from dataclasses import dataclass

from slicebias.cell import new_layout
from slicebias.draw.shapes import Box, contact_array, pin, rect, ring
from slicebias.prim.guard import RING_WIDTH
from slicebias.prim.mos_layout import check_drawable, kind_of
from slicebias.tech import layers as L
from slicebias.tech import rules as R

TOP, BOTTOM = 1, -1

# ---------------------------------------------------------------------------
# Row geometry (um)
# ---------------------------------------------------------------------------
# Source and drain strips are wider than licon.11 needs, so that their met1
# straps pass the gate head pads on their way out to the met2 tracks.
SD          = 0.50    # source or drain strip between and beside the gates
ISLAND_GAP  = 0.60    # dummy island to the active diffusion
SIDE_GAP    = 0.50    # diffusion end to the tap's inner edge
HEAD_GAP    = 0.30    # diffusion edge to the gate's poly licon
HEAD_ZONE   = HEAD_GAP + R.LICON_SIZE + R.POLY_ENCLOSE_LICON
POLY_END    = 0.15    # gate beyond the diffusion where it has no head
PAD         = R.VIA1_LANDING
PAD_INSET   = 0.09    # head met1 pad inside the gate's length
LI_INSET    = 0.085   # head li inside the gate's length
TRACK_GAP   = 0.20
TAP_GAP     = 0.30    # last shape of a zone to the tap's edge
COLUMN_GAP  = 0.68    # pin columns on a 1 um pitch, so a via stack and a met3 wire fit over each
PIN_LENGTH  = 0.50


@dataclass
class Row:
    """One diffusion row of fingers, with its source and drain strips.

    `sds` has one more entry than `gates`; None leaves a strip bare, as the
    inner nodes of a series stack are. `out` is the side where the strips
    run to their met2 tracks. Dummy islands sit at both ends with their
    heads and ties on the side away from `out`.
    """
    gates: list
    heads: list
    sds: list
    out: int
    dummies: bool = False
    y: float = 0.0

    def tracks(self):
        return list(dict.fromkeys(net for net in self.sds if net))

    def has_heads(self, side):
        return side in self.heads or (self.dummies and side == -self.out)

    def zone(self, side):
        """Height of what lies beyond the diffusion edge on `side`."""
        height = HEAD_ZONE if self.has_heads(side) else POLY_END
        if side == self.out:
            height += len(self.tracks()) * (PAD + TRACK_GAP)
        return height


# ===========================================================================
# Placement
# ===========================================================================

def quad(units):
    """Unit order of the two rows, top first: ABBA over BAAB."""
    top = ("ABBA" * units)[:units]
    bottom = top.translate(str.maketrans("AB", "BA"))
    return top, bottom


def pair_rows(units, dummies):
    """Rows of the pair, bottom first.

    A strip between two fingers of one device is its drain and every other
    strip is the common source. Gate a has its heads on the outer side of
    each row, where the tracks run, and gate b on the inner side.
    """
    top, bottom = quad(units)
    rows = []
    for order, out in ((bottom, BOTTOM), (top, TOP)):
        gates = [f"g{unit.lower()}" for unit in order]
        heads = [out if unit == "A" else -out for unit in order]
        sds = []
        for index in range(units + 1):
            if index % 2:
                sds.append("s")
            else:
                unit = order[min(index, units - 1)]
                sds.append(f"d{unit.lower()}")
        rows.append(Row(gates, heads, sds, out, dummies))
    return rows


def stack_row(series):
    """One row of `series` gates on g, from d to s, bare between gates."""
    sds = ["d"] + [None] * (series - 1) + ["s"]
    return Row(["g"] * series, [TOP] * series, sds, BOTTOM)


# ===========================================================================
# Drawing
# ===========================================================================

def draw_pair(name, dev, width, length, units, dummies):
    return draw(name, dev, width, length, pair_rows(units, dummies),
                ["da", "db", "ga", "gb", "s"])


def draw_mos(name, dev, width, length, series):
    return draw(name, dev, width, length, [stack_row(series)], ["d", "g", "s"])


def draw(name, dev, width, length, rows, nets):
    """Rows stacked bottom to top inside one tap ring: (layout, top, marks).

    A tap strip joined to the ring lies between rows, so no diffusion lies
    farther than half a row and its zones from a tap (LU.2, LU.3: 15 um).
    Every net leaves the ring on met2 to a met1 column on the right, which
    carries its pin; b is pinned on the ring.
    """
    kind = kind_of(dev)
    check_drawable(width, length)
    _check_reach(rows, width)
    layout = new_layout()
    top = layout.create_cell(name)
    marks = []

    # columns across a row
    fingers = len(rows[0].gates)
    island = 2 * SD + length
    start = island + ISLAND_GAP if rows[0].dummies else 0.0
    span = SD + fingers * (length + SD)
    end = start + span + (ISLAND_GAP + island if rows[0].dummies else 0.0)
    sd_x = [start + index * (length + SD) for index in range(fingers + 1)]
    gate_x = [x + SD for x in sd_x[:-1]]

    # rows and tap strips, bottom to top
    bottom = -rows[0].zone(BOTTOM) - TAP_GAP
    y = 0.0
    strips = []
    for index, row in enumerate(rows):
        row.y = y
        if index + 1 < len(rows):
            y1 = y + width + row.zone(TOP) + TAP_GAP
            strips.append(Box(-SIDE_GAP - RING_WIDTH, y1, end + SIDE_GAP + RING_WIDTH,
                              y1 + RING_WIDTH))
            y = y1 + RING_WIDTH + TAP_GAP + rows[index + 1].zone(BOTTOM)
    inner = Box(-SIDE_GAP, bottom, end + SIDE_GAP,
                rows[-1].y + width + rows[-1].zone(TOP) + TAP_GAP)
    outer = inner.grow(RING_WIDTH)

    def tap_edge(row, side):
        """Middle of the tap beyond `row` on `side`."""
        edge = row.y + width + row.zone(TOP) + TAP_GAP if side == TOP \
            else row.y - row.zone(BOTTOM) - TAP_GAP
        return edge + side * RING_WIDTH / 2

    # devices
    wires = {}
    for index, row in enumerate(rows):
        diff = Box(start, row.y, start + span, row.y + width)
        rect(top, L.DIFF, diff)
        rect(top, kind.implant, Box(0.0, row.y, end, row.y + width).grow(R.IMPLANT_ENCLOSE_DIFF))
        islands = [0.0, end - island] if row.dummies else []
        boxes = _row(top, row, width, length, sd_x, gate_x, islands, tap_edge(row, -row.out),
                     wires)
        for side, box in zip(("left", "right"), boxes):
            marks.append({"name": f"dummy_{index}_{side}", "kind": "dummy", "device": dev,
                          "box": box.as_list()})

    # tap ring, strips between rows, well and thick oxide
    for spec in (L.TAP, L.LI, L.MET1):
        ring(top, spec, outer, RING_WIDTH)
    _ring_cuts(top, outer)
    implant = outer.grow(R.IMPLANT_ENCLOSE_TAP)
    ring(top, kind.tap_implant, implant, RING_WIDTH + 2 * R.IMPLANT_ENCLOSE_TAP)
    for strip in strips:
        for spec in (L.TAP, L.LI, L.MET1):
            rect(top, spec, strip)
        cuts = Box(inner.x1 + RING_WIDTH / 2, strip.y1, inner.x2 - RING_WIDTH / 2, strip.y2)
        contact_array(top, "licon", cuts, R.TAP_ENCLOSE_LICON)
        contact_array(top, "mcon", cuts, R.MET1_ENCLOSE_MCON)
        rect(top, kind.tap_implant, Box(implant.x1, strip.y1, implant.x2, strip.y2)
             .grow(0.0, R.IMPLANT_ENCLOSE_TAP))
    # one box for the n-well and hvi, so hvi covers the well (nwell.9)
    hvi = outer.grow(R.NWELL_ENCLOSE_MV_NTAP)
    if kind.well:
        rect(top, L.NWELL, hvi)
    rect(top, L.HVI, hvi)
    marks.append({"name": f"guard_{kind.ring}", "kind": "guard_ring", "ring": kind.ring,
                  "net": "b", "target": [0.0, rows[0].y, end, rows[-1].y + width],
                  "outer": outer.as_list(), "inner": inner.as_list()})

    # met2 out to a met1 column each, pins
    for index, net in enumerate(nets):
        left = outer.x2 + COLUMN_GAP + index * (PAD + COLUMN_GAP)
        right = left + PAD
        starts = {}
        for wire in wires.get(net, []):
            key = (wire.y1, wire.y2)
            starts[key] = min(starts.get(key, wire.x1), wire.x1)
        if not starts:
            raise ValueError(f"{name}: net {net} reaches no track")
        for (y1, y2), x1 in starts.items():
            rect(top, L.MET2, Box(x1, y1, right, y2))
            contact_array(top, "via1", Box(left, y1, right, y2), R.MET1_ENCLOSE_VIA1)
        y1 = min(low for low, _ in starts)
        y2 = max(max(high for _, high in starts), y1 + PIN_LENGTH)
        rect(top, L.MET1, Box(left, y1, right, y2))
        pin(top, "met1", net, Box(left, y2 - PIN_LENGTH, right, y2))
    pin(top, "met1", "b", Box(outer.x1, outer.cy - 0.2, outer.x1 + RING_WIDTH, outer.cy + 0.2))
    return layout, top, marks


def _check_reach(rows, width):
    """Refuse rows so high that their middle lies beyond a tap's reach.

    Magic measures the reach from the tap's licon, not from its edge.
    """
    for row in rows:
        margins = row.zone(TOP) + row.zone(BOTTOM) + 2 * (TAP_GAP + R.TAP_ENCLOSE_LICON)
        limit = 2 * R.TAP_REACH - margins
        if width >= limit:
            raise ValueError(f"w must give units under {limit:.2f} um wide, so that no "
                             f"diffusion lies over {R.TAP_REACH} um from a tap contact "
                             f"(LU.2, LU.3); got {width} um")


def _band(row, width, side, near, far):
    """y range from `near` to `far` beyond the diffusion edge on `side`."""
    if side == TOP:
        edge = row.y + width
        return edge + near, edge + far
    return row.y - far, row.y - near


def _row(cell, row, width, length, sd_x, gate_x, islands, tie, wires):
    """Gates, heads, strips and dummy islands of one row.

    Adds the row's met2 buses and tracks to `wires` and returns the dummy
    islands, whose strips and gates are tied in met1 to the tap whose
    middle lies at `tie`.
    """
    # gates and buses
    heads = {}
    for net, side, x in zip(row.gates, row.heads, gate_x):
        pad = _gate(cell, row, width, length, x, side)
        heads.setdefault(side, []).append((net, pad))
    npc = {side: [pad for _, pad in pads] for side, pads in heads.items()}
    for side, pads in heads.items():
        nets = {net for net, _ in pads}
        if len(nets) > 1:
            raise ValueError(f"gates {', '.join(sorted(nets))} share the head side of a row")
        bus = Box(min(pad.x1 for _, pad in pads), pads[0][1].y1,
                  max(pad.x2 for _, pad in pads), pads[0][1].y2)
        for _, pad in pads:
            contact_array(cell, "via1", pad, R.MET1_ENCLOSE_VIA1)
        wires.setdefault(pads[0][0], []).append(bus)

    # dummy islands
    boxes = []
    for x in islands:
        boxes.append(Box(x, row.y, x + 2 * SD + length, row.y + width))
        rect(cell, L.DIFF, boxes[-1])
        pad = _gate(cell, row, width, length, x + SD, -row.out)
        npc.setdefault(-row.out, []).append(pad)
        for wire in [pad] + [_strip(cell, row, width, strip) for strip in (x, x + SD + length)]:
            rect(cell, L.MET1, Box(wire.x1, min(wire.y1, tie), wire.x2, max(wire.y2, tie)))
    for pads in npc.values():
        _npc(cell, pads)

    # strips and tracks
    base = HEAD_ZONE if row.has_heads(row.out) else POLY_END
    tracks = {}
    for index, net in enumerate(row.tracks()):
        near = base + TRACK_GAP + index * (PAD + TRACK_GAP)
        tracks[net] = _band(row, width, row.out, near, near + PAD)
    for net, x in zip(row.sds, sd_x):
        if net is None:
            continue
        strap = _strip(cell, row, width, x)
        y1, y2 = tracks[net]
        rect(cell, L.MET1, Box(strap.x1, min(strap.y1, y1), strap.x2, max(strap.y2, y2)))
        via = Box(strap.x1, y1, strap.x2, y2)
        contact_array(cell, "via1", via, R.MET1_ENCLOSE_VIA1)
        wires.setdefault(net, []).append(via)
    return boxes


def _gate(cell, row, width, length, x, side):
    """Poly of one gate with its head on `side`; the head's met1 pad."""
    below = HEAD_ZONE if side == BOTTOM else POLY_END
    above = HEAD_ZONE if side == TOP else POLY_END
    rect(cell, L.POLY, Box(x, row.y - below, x + length, row.y + width + above))

    low, high = _band(row, width, side, HEAD_GAP, HEAD_GAP + R.LICON_SIZE)
    li = Box(x + LI_INSET, low - R.LI_ENCLOSE_LICON, x + length - LI_INSET,
             high + R.LI_ENCLOSE_LICON)
    rect(cell, L.LI, li)
    contact_array(cell, "licon", li, R.LI_ENCLOSE_LICON)
    middle = (low + high) / 2
    pad = Box(x + PAD_INSET, middle - PAD / 2, x + length - PAD_INSET, middle + PAD / 2)
    rect(cell, L.MET1, pad)
    contact_array(cell, "mcon", pad, R.MET1_ENCLOSE_MCON)
    return pad


def _npc(cell, pads):
    """One npc band over the heads on one side of a row, so that no npc gap
    is narrow; it reaches the gate edges, past the licon by licon.15."""
    x1 = min(pad.x1 for pad in pads) - PAD_INSET
    x2 = max(pad.x2 for pad in pads) + PAD_INSET
    half = R.LICON_SIZE / 2 + R.NPC_ENCLOSE_LICON
    rect(cell, L.NPC, Box(x1, pads[0].cy - half, x2, pads[0].cy + half))


def _strip(cell, row, width, x):
    """licon column, li, mcon and met1 over one source or drain strip."""
    strip = Box(x, row.y, x + SD, row.y + width)
    cuts = contact_array(cell, "licon", strip, R.DIFF_ENCLOSE_LICON)
    li = Box(min(cut.x1 for cut in cuts), min(cut.y1 for cut in cuts),
             max(cut.x2 for cut in cuts), max(cut.y2 for cut in cuts)).grow(R.LI_ENCLOSE_LICON)
    rect(cell, L.LI, li)
    cuts = contact_array(cell, "mcon", li, 0.0)
    return Box(strip.cx - PAD / 2, min(cut.y1 for cut in cuts) - R.MET1_ENCLOSE_MCON,
               strip.cx + PAD / 2, max(cut.y2 for cut in cuts) + R.MET1_ENCLOSE_MCON)


def _ring_cuts(cell, outer):
    """licon and mcon rows along the ring's four sides.

    The side rows of mcon stop short of the corners: at the minimum margin,
    their end cuts land 0.18 um from the top and bottom rows (ct.2).
    """
    inner = outer.grow(-RING_WIDTH)
    short = R.MCON_SPACE - R.MET1_ENCLOSE_MCON
    for across in (Box(outer.x1, outer.y1, outer.x2, inner.y1),
                   Box(outer.x1, inner.y2, outer.x2, outer.y2)):
        contact_array(cell, "licon", across, R.TAP_ENCLOSE_LICON)
        contact_array(cell, "mcon", across, R.MET1_ENCLOSE_MCON)
    for x1, x2 in ((outer.x1, inner.x1), (inner.x2, outer.x2)):
        contact_array(cell, "licon", Box(x1, inner.y1, x2, inner.y2), R.TAP_ENCLOSE_LICON)
        contact_array(cell, "mcon", Box(x1, inner.y1 + short, x2, inner.y2 - short),
                      R.MET1_ENCLOSE_MCON)
