# ==========================================================================
# mos_layout.py  5 V MOS fingers, tap ring and thick-oxide frame
# ==========================================================================

from dataclasses import dataclass

from slicebias.draw.shapes import Box, contact_array, pin, rect, ring
from slicebias.prim.guard import RING_WIDTH
from slicebias.tech import layers as L
from slicebias.tech import rules as R
from slicebias.tech.rules import snap


@dataclass(frozen=True)
class Kind:
    implant: tuple       # source and drain implant
    tap_implant: tuple   # body tap implant
    well: bool           # drawn in its own n-well
    ring: str            # guard ring kind of the marks check


KINDS = {
    "pfet_g5v0d10v5": Kind(L.PSDM, L.NSDM, True, "nwell"),
    "nfet_g5v0d10v5": Kind(L.NSDM, L.PSDM, False, "psub"),
}

# ---------------------------------------------------------------------------
# Finger geometry (um)
# ---------------------------------------------------------------------------
CONTACT_GAP = 0.06     # gate edge to diffusion licon, licon.11 rounded up
COLUMN      = CONTACT_GAP + R.LICON_SIZE + R.DIFF_ENCLOSE_LICON
STRAP       = 0.32     # met1 over a contact column, wide enough for via1
HEAD_GAP    = 0.30     # diffusion edge to the gate's poly licon row
HEAD        = HEAD_GAP + R.LICON_SIZE + R.POLY_ENCLOSE_LICON
RING_GAP    = 0.50     # anything inside the ring to the ring's inner edge
SIDE_END    = 0.05     # cut rows of the ring's left and right sides stop short of the corners

TOP, BOTTOM = "top", "bottom"


def kind_of(dev):
    if dev not in KINDS:
        raise ValueError(f"dev must be one of {', '.join(KINDS)}, got {dev!r}")
    return KINDS[dev]


def check_drawable(w, l):
    """Refuse sizes that the 5 V rules do not allow in a drawn finger."""
    if w < R.MV_DIFF_WIDTH:
        raise ValueError(f"w must be at least {R.MV_DIFF_WIDTH} um for a 5 V finger, got {w}")
    if l < R.MV_GATE_LENGTH:
        raise ValueError(f"l must be at least {R.MV_GATE_LENGTH} um for a 5 V gate, got {l}")


# ===========================================================================
# Fingers
# ===========================================================================

@dataclass
class Stack:
    """One diffusion strip with its gates, columns and gate heads.

    `columns` are the diffusion regions between and beside the gates, left
    to right, each with its licon column; `straps` are the met1 straps over
    them; `heads` are the met1 pads on the gate contacts (None where a gate
    has no head).
    """
    dev: str
    diff: Box
    gates: list
    polys: list
    columns: list
    straps: list
    heads: list


def stack_width(l, gates):
    return snap(gates * l + (gates + 1) * COLUMN)


def finger_width(l):
    return stack_width(l, 1)


def stack(cell, dev, w, l, x, y, gates=1, head=TOP):
    """Diffusion from (x, y), w high, with `gates` gates of length l.

    Every column between and beside the gates is contacted and strapped in
    met1 over the diffusion height. `head` puts each gate's poly contact
    above (TOP) or below (BOTTOM) the diffusion, or a single value per gate
    as a list; None leaves the gate with only its poly.8 end cap.
    """
    kind_of(dev)
    check_drawable(w, l)
    heads = head if isinstance(head, (list, tuple)) else [head] * gates
    if len(heads) != gates:
        raise ValueError(f"head must give one side for each of the {gates} gates")

    diff = Box(x, y, x + stack_width(l, gates), y + w)
    rect(cell, L.DIFF, diff)

    columns, straps = [], []
    for index in range(gates + 1):
        x1 = x + index * (COLUMN + l)
        column = Box(x1, y, x1 + COLUMN, y + w)
        columns.append(column)
        straps.append(_column(cell, column))

    gate_boxes, polys, pads = [], [], []
    for index, side in enumerate(heads):
        x1 = columns[index].x2
        gate = Box(x1, y, x1 + l, y + w)
        gate_boxes.append(gate)
        poly, pad = _gate(cell, gate, side)
        polys.append(poly)
        pads.append(pad)
    return Stack(dev, diff, gate_boxes, polys, columns, straps, pads)


def finger(cell, dev, w, l, x, y=0.0, head=TOP):
    """One unit device: a single-gate stack."""
    return stack(cell, dev, w, l, x, y, 1, head)


def _column(cell, column):
    """licon, li, mcon and a met1 strap over one diffusion column."""
    cx = column.cx
    half = R.LICON_SIZE / 2
    margin = R.DIFF_ENCLOSE_LICON
    contact_array(cell, "licon", Box(cx - half - margin, column.y1, cx + half + margin, column.y2),
                  margin)

    li = Box(cx - half, column.y1 + R.DIFF_ENCLOSE_LICON - R.LI_ENCLOSE_LICON,
             cx + half, column.y2 - R.DIFF_ENCLOSE_LICON + R.LI_ENCLOSE_LICON)
    rect(cell, L.LI, li)
    contact_array(cell, "mcon", li.grow(R.MET1_ENCLOSE_MCON, 0.0), R.MET1_ENCLOSE_MCON)
    strap = Box(cx - STRAP / 2, column.y1, cx + STRAP / 2, column.y2)
    rect(cell, L.MET1, strap)
    return strap


def _gate(cell, gate, side):
    """Poly of one gate with its end cap and, on `side`, its contact head."""
    cap = R.POLY_EXTEND_GATE
    if side is None:
        poly = gate.grow(0.0, cap)
        rect(cell, L.POLY, poly)
        return poly, None
    if side == TOP:
        poly = Box(gate.x1, gate.y1 - cap, gate.x2, gate.y2 + HEAD)
        row_y = gate.y2 + HEAD_GAP
    elif side == BOTTOM:
        poly = Box(gate.x1, gate.y1 - HEAD, gate.x2, gate.y2 + cap)
        row_y = gate.y1 - HEAD_GAP - R.LICON_SIZE
    else:
        raise ValueError(f"head side must be {TOP!r}, {BOTTOM!r} or None, got {side!r}")
    rect(cell, L.POLY, poly)

    row = Box(gate.x1, row_y, gate.x2, row_y + R.LICON_SIZE)
    contact_array(cell, "licon", row.grow(0.0, R.POLY_ENCLOSE_LICON), R.POLY_ENCLOSE_LICON)
    rect(cell, L.NPC, row.grow(R.NPC_ENCLOSE_LICON))
    li = Box(gate.x1, row.y1 - R.LI_ENCLOSE_LICON, gate.x2, row.y2 + R.LI_ENCLOSE_LICON)
    rect(cell, L.LI, li)
    contact_array(cell, "mcon", li, R.MET1_ENCLOSE_MCON)
    rect(cell, L.MET1, li)
    return poly, li


# ===========================================================================
# Vias and wires
# ===========================================================================

def via1(cell, cx, cy, met1=True, met2=True):
    """One via1 at (cx, cy), moved onto the grid, with square met1 and met2 landings."""
    cx, cy = snap(cx), snap(cy)
    cut = Box(cx - R.VIA1_SIZE / 2, cy - R.VIA1_SIZE / 2, cx + R.VIA1_SIZE / 2, cy + R.VIA1_SIZE / 2)
    rect(cell, L.VIA1, cut)
    landing = Box(cx - R.VIA1_LANDING / 2, cy - R.VIA1_LANDING / 2,
                  cx + R.VIA1_LANDING / 2, cy + R.VIA1_LANDING / 2)
    if met1:
        rect(cell, L.MET1, landing)
    if met2:
        rect(cell, L.MET2, landing)
    return landing


# ===========================================================================
# Frame: implants, tap ring, n-well and hvi
# ===========================================================================

@dataclass
class Frame:
    core: Box       # what the ring encloses
    inner: Box      # inner edge of the tap ring
    outer: Box      # outer edge of the tap ring
    well: Box | None
    hvi: Box
    mark: dict      # guard ring mark of the tap ring


def frame(cell, dev, core, net="b", gap=RING_GAP):
    """Tap ring to `net` around `core`, with implants, well and hvi.

    The source and drain implant fills the ring's inside and abuts the tap
    implant one implant margin inside the ring, so the two leave no gap
    and never overlap. The pfet ring is n-tap in the n-well that holds the
    devices, the nfet ring is p-tap on the substrate. Thick oxide covers
    the whole frame, so no hvi edge crosses a device.
    """
    kind = kind_of(dev)
    tap_space = R.MV_NDIFF_PTAP_SPACE if not kind.well else R.DIFFTAP_SPACE
    if gap < max(tap_space, 2 * R.IMPLANT_ENCLOSE_DIFF):
        raise ValueError(f"ring gap {gap} um is under the diffusion to tap space")
    inner = core.grow(gap)
    outer = inner.grow(RING_WIDTH)

    for spec in (L.TAP, L.LI, L.MET1):
        ring(cell, spec, outer, RING_WIDTH)
    _ring_cuts(cell, outer)

    meet = inner.grow(-R.IMPLANT_ENCLOSE_TAP)
    rect(cell, kind.implant, meet)
    implant_outer = outer.grow(R.IMPLANT_ENCLOSE_TAP)
    ring(cell, kind.tap_implant, implant_outer, snap((implant_outer.width - meet.width) / 2))

    well = None
    if kind.well:
        well = outer.grow(R.NWELL_ENCLOSE_MV_NTAP)
        rect(cell, L.NWELL, well)
        hvi = well
    else:
        hvi = outer.grow(R.HVI_ENCLOSE_DIFF)
    rect(cell, L.HVI, hvi)

    pin(cell, "met1", net, Box(outer.x1, outer.cy - 0.2, outer.x1 + RING_WIDTH, outer.cy + 0.2))
    mark = {"name": f"guard_{kind.ring}", "kind": "guard_ring", "ring": kind.ring, "net": net,
            "target": core.as_list(), "outer": outer.as_list(), "inner": inner.as_list()}
    return Frame(core, inner, outer, well, hvi, mark)


def _ring_cuts(cell, outer):
    """licon and mcon rows along the four sides of the tap ring.

    The rows of the left and right sides end short of the corners: ending
    them at the inner corner can leave their last mcon 0.18 um from the
    first of the top or bottom row.
    """
    inner = outer.grow(-RING_WIDTH)
    sides = [Box(outer.x1, inner.y1 + SIDE_END, inner.x1, inner.y2 - SIDE_END),
             Box(inner.x2, inner.y1 + SIDE_END, outer.x2, inner.y2 - SIDE_END),
             Box(outer.x1, outer.y1, outer.x2, inner.y1),
             Box(outer.x1, inner.y2, outer.x2, outer.y2)]
    for side in sides:
        contact_array(cell, "licon", side, R.TAP_ENCLOSE_LICON)
        contact_array(cell, "mcon", side, R.MET1_ENCLOSE_MCON)
