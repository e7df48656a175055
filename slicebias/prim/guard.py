# ==========================================================================
# guard.py  closed tap guard ring around a cell
# ==========================================================================

import klayout.db as db

from slicebias.cell import Cell, new_layout
from slicebias.draw.shapes import PIN_LAYERS, Box, ring, ring_cuts, pin
from slicebias.netlist.spice import Device, subckt
from slicebias.tech import layers as L
from slicebias.tech import rules as R

RING_WIDTH = 0.41      # tap width for one licon row with licon.7 on both sides
CLEARANCE  = 0.60      # target bounding box to ring inner edge

KINDS = {
    # kind: (tap implant, port net, n-well under the ring)
    "psub":  (L.PSDM, "vss", False),
    "nwell": (L.NSDM, "vdd", True),
}


def guard_ring(around, kind="psub"):
    """Wrap `around` in a closed ring of tap, licon, li, mcon and met1.

    A psub ring is p+ tap to vss, an nwell ring is n+ tap in its own n-well
    to vdd. The returned cell holds `around` as an instance and keeps its
    ports, adding the ring's net if `around` lacks it.
    """
    if not isinstance(around, Cell) or around.top is None:
        raise TypeError(f"around must be a Cell with a layout, got {around!r}")
    if not isinstance(kind, str) or kind not in KINDS:
        raise ValueError(f"unknown guard ring kind {kind!r}; known: {', '.join(KINDS)}")
    implant, net, with_well = KINDS[kind]
    name = f"{around.name}_{kind}"

    layout = new_layout()
    top = layout.create_cell(name)
    child = layout.create_cell(around.top.name)
    child.copy_tree(around.top)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))

    x1, y1, x2, y2 = around.bbox()
    clearance = CLEARANCE + (R.NWELL_SPACE if with_well else 0.0)
    inner = Box(x1, y1, x2, y2).grow(clearance)
    outer = inner.grow(RING_WIDTH)

    _draw_ring(top, outer, implant, with_well)

    _lift_pins(around.top, top)

    ports = list(around.ports)
    if net not in ports:
        ports.append(net)
    pin(top, "met1", net, Box(outer.x1, outer.cy - 0.2, outer.x1 + RING_WIDTH, outer.cy + 0.2))

    marks = [dict(mark) for mark in around.marks]
    marks.append({"name": f"guard_{kind}", "kind": "guard_ring", "ring": kind, "net": net,
                  "target": [x1, y1, x2, y2], "outer": outer.as_list(),
                  "inner": inner.as_list()})

    instance = Device("X0", list(around.ports), around.name)
    netlist = subckt(name, ports, [instance])
    return Cell(name, ports, netlist, layout, top, marks, subcells=[around])


def _draw_ring(top, outer, implant, with_well):
    for spec in (L.TAP, L.LI, L.MET1):
        ring(top, spec, outer, RING_WIDTH)
    ring(top, implant, outer.grow(R.IMPLANT_ENCLOSE_TAP), RING_WIDTH + 2 * R.IMPLANT_ENCLOSE_TAP)
    if with_well:
        margin = max(R.NWELL_ENCLOSE_NTAP, R.NWELL_WIDTH / 2 - RING_WIDTH / 2 + R.GRID)
        ring(top, L.NWELL, outer.grow(margin), RING_WIDTH + 2 * margin)
    ring_cuts(top, outer, RING_WIDTH)


def _lift_pins(source, target):
    """Repeat the pins of `source` in `target`, so that ports stay labelled on top."""
    layout = target.layout()
    for _metal, (pin_spec, _text) in PIN_LAYERS.items():
        index = layout.find_layer(*pin_spec)
        if index is None:
            continue
        for shape in source.shapes(index).each():
            target.shapes(index).insert(shape)
