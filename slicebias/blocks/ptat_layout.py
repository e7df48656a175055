# ==========================================================================
# ptat_layout.py  floorplan and routing of ptat_ref
# ==========================================================================

import klayout.db as db

from slicebias.cell import new_layout
from slicebias.draw.route import LANE_STEP, WIDTH, Channel, Router
from slicebias.draw.shapes import PIN_LAYERS, Box, dbu_box, label, pin, rect
from slicebias.prim.mim_layout import RAIL
from slicebias.prim.pnp import COLLECTOR_TAP
from slicebias.tech import layers as L
from slicebias.tech import rules as R
from slicebias.tech.rules import snap

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------
GAP         = 3.0     # cell to cell, beyond every well and thick-oxide spacing
CHANNEL_GAP = 1.5     # cell edge to the outermost trunk
LANE_MARGIN = 1.0     # lowest lane of a staircase to the cell above it
PLATE_GAP   = 1.5     # MIM bottom plate to the via of its top plate's lane

SUPPLIES = ["vss", "vdd"]
TRUNKS   = ["pwr_on", "iout", "tail", "n1", "o1", "viref", "va", "vb", "vbias"]
LABELS   = ["viref", "o1", "va", "vb"]
PORT_END = {"pwr_on": "bottom", "iout": "top", "vbias": "top"}

# instances of the left (MOS) column, bottom to top, and of the right column
LEFT  = ["XT16", "XT17", "XT5", "XTN", "XTA", "XTP"]
RIGHT = ["XCC", "XR1", "XQ", "XCF"]
CORNER = "XRF"      # top left, beside the mirror row
KNOWN = set(LEFT + RIGHT + [CORNER])


class LayoutError(ValueError):
    pass


# ===========================================================================
# Placed parts
# ===========================================================================

class Placed:
    """A part placed in the block, with its nets and its pins in block units."""

    def __init__(self, block, instance, part, nets, x, y):
        bx1, by1, _, _ = part.bbox()
        self.dx, self.dy = snap(x - bx1), snap(y - by1)
        self.instance = instance
        self.part = part
        self.nets = dict(zip(part.ports, nets))

        child = block.layout().create_cell(part.top.name)
        child.copy_tree(part.top)
        block.insert(db.CellInstArray(child.cell_index(),
                                      db.Trans(round(self.dx / 0.001), round(self.dy / 0.001))))
        self.child = child

    def box(self, values):
        x1, y1, x2, y2 = values if isinstance(values, (list, tuple)) else values.as_list()
        return Box(x1 + self.dx, y1 + self.dy, x2 + self.dx, y2 + self.dy)

    @property
    def bbox(self):
        return self.box(self.part.bbox())

    def pins(self, name):
        found = []
        layout = self.part.layout
        specs = [spec for spec, _ in PIN_LAYERS.values()] + [L.MET4_PIN]
        for spec in specs:
            index = layout.find_layer(*spec)
            if index is None:
                continue
            shapes = list(self.part.top.shapes(index).each())
            texts = [s for s in shapes if s.is_text() and s.text_string == name]
            for text in texts:
                position = text.text_dpos
                for s in shapes:
                    if (s.is_box() or s.is_polygon()) and s.dbbox().contains(position):
                        b = s.dbbox()
                        found.append(self.box([b.left, b.bottom, b.right, b.top]))
                        break
        if not found:
            raise LayoutError(f"{self.instance}: no pin {name} in {self.part.name}")
        return found

    def pin(self, name):
        return self.pins(name)[0]

    def ring(self):
        """Outer and inner edge of the part's outermost tap ring; a PNP array
        without its guard ring falls back to its collector ring."""
        rings = [mark for mark in self.part.marks if mark["kind"] == "guard_ring"]
        if rings:
            mark = max(rings, key=lambda m: (m["outer"][2] - m["outer"][0]))
            return self.box(mark["outer"]), self.box(mark["inner"])
        for mark in self.part.marks:
            if mark["kind"] == "collector":
                outer = self.box(mark["box"])
                return outer, outer.grow(-COLLECTOR_TAP)
        raise LayoutError(f"{self.instance}: {self.part.name} has no tap ring")

    def metal(self, spec):
        """Merged shapes of one layer of the part, in block dbu."""
        layout = self.child.layout()
        index = layout.find_layer(*spec)
        region = db.Region() if index is None else db.Region(self.child.begin_shapes_rec(index))
        return region.merged().moved(round(self.dx / 0.001), round(self.dy / 0.001))

    def marks(self):
        moved = []
        for mark in self.part.marks:
            entry = dict(mark)
            entry["name"] = f"{self.instance}/{mark['name']}"
            for key in ("target", "outer", "inner", "box"):
                if key in entry:
                    entry[key] = self.box(entry[key]).as_list()
            if "boxes" in entry:
                entry["boxes"] = [self.box(b).as_list() for b in entry["boxes"]]
            moved.append(entry)
        return moved


def free_y(placed, spec, x, candidates, size=WIDTH, space=R.MET2_SPACE, lane=None):
    """First candidate height where a pad at x keeps clear of the part's own
    shapes and, given `lane` as (channel, net), where the lane from there
    keeps clear of other nets' wires."""
    shapes = placed.metal(spec)
    for y in candidates:
        pad = Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2).grow(space - 0.001)
        if not (shapes & db.Region(dbu_box(pad))).is_empty():
            continue
        if lane is not None and not lane[0].lane_clear(lane[1], snap(y), x):
            continue
        return snap(y)
    raise LayoutError(f"{placed.instance}: no free place for a pad at x = {x:.3f}")


def steps(start, stop, step=0.05):
    count = int(round(abs(stop - start) / step))
    sign = 1 if stop >= start else -1
    return [start + sign * index * step for index in range(count + 1)]


# ===========================================================================
# Block
# ===========================================================================

def draw(name, parts, devices):
    """Layout of ptat_ref from its parts and netlist devices.

    `parts` maps each instance name to its primitive cell and `devices`
    gives the nets on its ports. Returns (layout, top, marks), or None when
    the netlist holds an instance that the floorplan does not place.
    """
    if any(device.name not in KNOWN for device in devices):
        return None
    nets = {device.name: device.pins for device in devices}
    layout = new_layout()
    top = layout.create_cell(name)
    placed = {}

    def place(instance, x, y):
        if instance not in nets:
            return None
        placed[instance] = Placed(top, instance, parts[instance], nets[instance], x, y)
        return placed[instance]

    # left column, right-aligned on the channel
    def width(instance):
        x1, _, x2, _ = parts[instance].bbox()
        return x2 - x1

    def height(instance):
        _, y1, _, y2 = parts[instance].bbox()
        return y2 - y1

    # heights first: the column stacks bottom to top whatever its width
    spans = {}
    y = 0.0
    for instance in LEFT:
        if instance not in nets:
            continue
        if instance in ("XT16", "XT17", "XT5"):
            y += LANE_MARGIN + 4 * LANE_STEP
        spans[instance] = (y, y + height(instance))
        y = snap(y + height(instance)) + GAP
    left_top = y - GAP

    # the resistor of the filter sits in the top left corner, so every part
    # of the column beside it keeps GAP from it
    widths = [width(i) for i in spans]
    if CORNER in nets:
        corner_y1 = left_top - height(CORNER)
        widths += [width(CORNER) + GAP + width(i) for i, (y1, y2) in spans.items()
                   if y2 + GAP > corner_y1]
    right_edge = snap(max(widths))
    for instance, (y1, _) in spans.items():
        place(instance, right_edge - width(instance), y1)
    if CORNER in nets:
        place(CORNER, 0.0, corner_y1)

    # channel
    uses = {}
    for instance, pins in nets.items():
        for net in set(pins):
            uses[net] = uses.get(net, 0) + 1
    local = {"ve0"}
    signals = [net for net in TRUNKS if uses.get(net, 0) > 1 or net in PORT_END]
    signals += sorted(net for net, count in uses.items()
                      if count > 1 and net not in signals + SUPPLIES and net not in local)
    loose = {net for net, count in uses.items() if count == 1 and net not in PORT_END}
    router = Router(top, loose)
    channel_x = right_edge + CHANNEL_GAP
    channel = Channel(router, channel_x, signals, SUPPLIES)
    right_x = snap(channel.x2 + CHANNEL_GAP)

    # right column, bottom to top
    y = 0.0
    for instance in RIGHT:
        if instance not in nets:
            continue
        if instance == "XR1":
            y += 3 * LANE_STEP + LANE_MARGIN
        placed_part = place(instance, right_x, y)
        y = placed_part.bbox.y2 + GAP

    # wiring: lanes fixed by their pins first, then those that find a clear height
    for instance in ("XTP", "XTN"):
        if instance in placed:
            _bus_lanes(placed[instance], channel)
    for instance in ("XT5", "XT17", "XT16"):
        if instance in placed:
            _staircase(placed[instance], channel, router)
    if "XQ" in placed:
        e1 = placed["XQ"].pin("e1")
        channel.reach(placed["XQ"].nets["e1"], e1.cy, e1.x1 + WIDTH / 2)
    for instance in ("XCC", "XCF"):
        if instance in placed:
            _mim_lanes(placed[instance], channel, router)
    for instance in ("XTP", "XTN"):
        if instance in placed:
            _ring_lane(placed[instance], channel)
    if "XTA" in placed:
        _column_lanes(placed["XTA"], channel)
    if CORNER in placed:
        _filter_lanes(placed[CORNER], channel, router)
    e0_point = None
    if "XQ" in placed:
        e0_point = _pnp_lanes(placed["XQ"], channel, router, placed.get("XR1"))
    if "XR1" in placed:
        _r1_lanes(placed["XR1"], channel, router)

    # trunks, straps, pins and labels
    boxes = [p.bbox for p in placed.values()]
    bottom = min(b.y1 for b in boxes)
    ceiling = max(b.y2 for b in boxes)
    for net, end in PORT_END.items():
        if net in channel.x:
            channel.extend(net, bottom if end == "bottom" else ceiling)
    channel.draw(bottom, ceiling)
    for net, end in PORT_END.items():
        if net in channel.x:
            x = channel.x[net]
            y = bottom if end == "bottom" else ceiling
            y1, y2 = (y - WIDTH / 2, y + 0.5) if end == "bottom" else (y - 0.5, y + WIDTH / 2)
            # metal under the pin too, for a port whose trunk has no taps
            stub = Box(x - WIDTH / 2, y1, x + WIDTH / 2, y2)
            rect(top, L.MET2, stub)
            pin(top, "met2", net, stub)
    for net, end in (("vss", "bottom"), ("vdd", "top")):
        strap = channel.supplies[net]
        y1, y2 = (strap.y1, strap.y1 + 1.0) if end == "bottom" else (strap.y2 - 1.0, strap.y2)
        b = Box(strap.x1, y1, strap.x2, y2)
        rect(top, L.MET4_PIN, b)
        label(top, "met4", net, b.cx, b.cy, spec=L.MET4_PIN)
    for net in LABELS:
        if net in channel.x and channel.taps.get(net):
            ys = channel.taps[net]
            label(top, "met2", net, channel.x[net], (min(ys) + max(ys)) / 2)
    if e0_point is not None:
        label(top, "met2", placed["XQ"].nets["e0"], *e0_point)

    clashes = router.clashes()
    if clashes:
        raise LayoutError("ptat_ref routes clash: " + "; ".join(clashes))
    crowded = crowded_parts(placed)
    if crowded:
        raise LayoutError("ptat_ref parts closer than the cell gap: " + "; ".join(crowded))

    marks = [mark for p in placed.values() for mark in p.marks()]
    return layout, top, marks


def crowded_parts(placed, gap=GAP):
    """Pairs of placed parts whose boxes come closer than `gap` in both x and y."""
    found = []
    items = sorted(placed.items())
    for index, (name_a, a) in enumerate(items):
        for name_b, b in items[index + 1:]:
            box_a, box_b = a.bbox, b.bbox
            dx = max(box_a.x1 - box_b.x2, box_b.x1 - box_a.x2)
            dy = max(box_a.y1 - box_b.y2, box_b.y1 - box_a.y2)
            if dx < gap - 1e-6 and dy < gap - 1e-6:
                found.append(f"{name_a} and {name_b}")
    return found


# ===========================================================================
# Pin access of each kind of part
# ===========================================================================

def _bus_lanes(placed, channel):
    """Mirror buses: a via up at the bus's right end, a lane on to the channel."""
    for port, net in placed.nets.items():
        if port == "b":
            continue
        for bus in _buses(placed, port):
            x = snap(bus.x2 - WIDTH / 2 - 0.1)
            channel.router.stack(net, x, bus.cy, "met2", "met3")
            channel.reach(net, bus.cy, x)


def _buses(placed, port):
    """The met2 bus behind a mirror pin: the merged met2 shape under it."""
    pin_box = placed.pin(port)
    shapes = placed.metal(L.MET2)
    hit = shapes.interacting(db.Region(dbu_box(pin_box)))
    return [Box(b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001)
            for b in (polygon.bbox() for polygon in hit.each())]


def _ring_lane(placed, channel, candidates=None, port="b"):
    """Lane from the right side of the part's tap ring, whose net is `port`'s."""
    outer, inner = placed.ring()
    x = snap((outer.x2 + inner.x2) / 2)
    if candidates is None:
        candidates = steps(snap(outer.cy), inner.y2 - WIDTH) + steps(snap(outer.cy), inner.y1 + WIDTH)
    y = free_y(placed, L.MET2, x, candidates, lane=(channel, placed.nets[port]))
    channel.router.stack(placed.nets[port], x, y, "met1", "met3")
    channel.reach(placed.nets[port], y, x)
    return y


def _column_lanes(placed, channel):
    """Pair pin columns: a stack where nothing else lies, a lane on to the channel."""
    used = []
    outer, inner = placed.ring()
    body = steps(snap(outer.cy + 4.0), inner.y2 - 2.0)
    for port in ("da", "db", "ga", "s", "gb", "b"):
        net = placed.nets[port]
        if port == "gb":
            x, y = _column_via(placed, port)
        else:
            if port == "b":
                x = snap((outer.x2 + inner.x2) / 2)
            else:
                x = snap(placed.pin(port).cx)
            candidates = [y for y in body if all(abs(y - other) >= LANE_STEP for other in used)]
            y = free_y(placed, L.MET2, x, candidates, lane=(channel, net))
        used.append(y)
        channel.router.stack(net, x, y, "met1", "met3")
        channel.reach(net, y, x)


def _staircase(placed, channel, router):
    """Short pin columns and the ring of a single device: met3 down to lanes
    below the cell, the leftmost lowest, so no lane crosses another's drop."""
    outer, inner = placed.ring()
    ring_x = snap((outer.x2 + inner.x2) / 2)
    ring_y = free_y(placed, L.MET2, ring_x, steps(outer.y1 + WIDTH / 2, inner.y2))
    points = [(ring_x, ring_y, placed.nets["b"])]
    for port in ("d", "g", "s"):
        x, y = _column_via(placed, port)
        points.append((x, y, placed.nets[port]))
    points.sort()
    lowest = placed.bbox.y1 - LANE_MARGIN - (len(points) - 1) * LANE_STEP
    for index, (x, y, net) in enumerate(points):
        lane = snap(lowest + index * LANE_STEP)
        router.stack(net, x, y, "met1", "met3")
        router.vertical(net, "met3", x, lane, y)
        channel.reach(net, lane, x)


def _column_via(placed, port):
    """Centre of the cell's own via1 under a pin column, where a stack must
    sit exactly so that the two cuts coincide."""
    column = placed.pin(port)
    cuts = placed.metal(L.VIA1) & db.Region(dbu_box(column.grow(0.0, 0.6)))
    for cut in cuts.each():
        centre = cut.bbox().center()
        return snap(centre.x * 0.001), snap(centre.y * 0.001)
    raise LayoutError(f"{placed.instance}: no via1 under pin {port}")


def _filter_lanes(placed, channel, router):
    """RF ports leave at the bottom, b below a; each drops on met2 to the
    first height where its lane runs clear. The ring's lane leaves below the
    mirror row, whose bus lanes pass over RF's height."""
    floor = None
    for port in ("a", "b"):
        stub = placed.pin(port)
        net = placed.nets[port]
        start = stub.y1 if floor is None else floor - LANE_STEP
        y = _first(lambda y: channel.lane_clear(net, y, stub.cx), steps(snap(start), start - 20.0))
        router.vertical(net, "met2", stub.cx, y, stub.y1, width=stub.width)
        router.stack(net, stub.cx, y, "met2", "met3")
        channel.reach(net, y, stub.cx)
        floor = y
    outer, inner = placed.ring()
    _ring_lane(placed, channel, steps(snap(outer.y2 - 1.0), inner.y1 + WIDTH), port="sub")


def _first(test, candidates):
    for value in candidates:
        if test(snap(value)):
            return snap(value)
    raise LayoutError("no clear height for a lane")


def _pnp_lanes(placed, channel, router, r1):
    """The guard ring and the n-well base join vss in met1 at the bottom,
    and e0 runs on met2 round R1 to its b port; e1's lane is drawn with the
    fixed ones. Returns a point on e0's met2 run, or None without R1."""
    e1 = placed.pin("e1")
    outer, inner = placed.ring()
    x = snap((outer.x1 + inner.x1) / 2)
    away = [y for y in steps(snap(outer.cy - 2.0), inner.y1 + WIDTH)
            if abs(y - e1.cy) >= LANE_STEP + 0.1]
    net = placed.nets["vss"]
    y = free_y(placed, L.MET2, x, away, lane=(channel, net))
    router.stack(net, x, y, "met1", "met3")
    channel.reach(net, y, x)

    bridge_x = snap((outer.x1 + outer.x2) / 2)
    router.add(placed.nets["b"], "met1",
               Box(bridge_x - 0.25, outer.y1, bridge_x + 0.25, _base_ring_bottom(placed)))

    if r1 is None:
        return None
    e0 = placed.pin("e0")
    stub = r1.pin("b")
    net = placed.nets["e0"]
    side = snap(max(placed.bbox.x2, r1.bbox.x2) + 1.0)
    low = snap(r1.pin("a").y1 - 2 * LANE_STEP - 0.4)
    router.horizontal(net, "met2", e0.cy, e0.x2 - WIDTH / 2, side)
    router.vertical(net, "met2", side, low, e0.cy)
    router.horizontal(net, "met2", low, stub.cx, side)
    router.vertical(net, "met2", stub.cx, low, stub.y1, width=stub.width)
    return side, snap((low + e0.cy) / 2)


def _base_ring_bottom(placed):
    """Top edge of the bottom side of the n-well base ring, from the b pin."""
    base = placed.pin("b")
    shapes = placed.metal(L.MET1).interacting(db.Region(dbu_box(base)))
    ring = shapes.bbox()
    return ring.bottom * 0.001 + 0.41


def _r1_lanes(placed, channel, router):
    """R1's a port drops below the array to its first clear lane; b is
    reached from e0."""
    stub = placed.pin("a")
    net = placed.nets["a"]
    y = _first(lambda y: channel.lane_clear(net, y, stub.cx),
               steps(snap(stub.y1 - LANE_STEP), stub.y1 - 10.0))
    router.vertical(net, "met2", stub.cx, y, stub.y1, width=stub.width)
    router.stack(net, stub.cx, y, "met2", "met3")
    channel.reach(net, y, stub.cx)

    outer, inner = placed.ring()
    x = snap((outer.x1 + inner.x1) / 2)
    net = placed.nets["sub"]
    y = free_y(placed, L.MET2, x, steps(snap(outer.cy), inner.y2 - WIDTH)
               + steps(snap(outer.cy), inner.y1 + WIDTH), lane=(channel, net))
    router.stack(net, x, y, "met1", "met3")
    channel.reach(net, y, x)


def _mim_lanes(placed, channel, router):
    """Top plate: the first clear rail, nearest the middle, carried left over
    the bottom plate's strap and down to met3 clear of the plate. Bottom
    plate: a lane straight off its strap at the first clear height."""
    bottom = placed.pin("bottom")
    top_pin = placed.pin("top")
    strap_x1 = bottom.x1
    plate = placed.metal(L.MET3).bbox()
    plate_y1, plate_y2 = plate.bottom * 0.001, plate.top * 0.001

    index = placed.part.layout.find_layer(*L.MET4)
    rails = sorted((snap(shape.dbbox().center().y + placed.dy)
                    for shape in placed.part.top.shapes(index).each()
                    if shape.dbbox().height() < 1.0),
                   key=lambda value: abs(value - top_pin.cy))
    via_x = snap(strap_x1 - PLATE_GAP - WIDTH / 2)
    net = placed.nets["top"]
    rail_y = _first(lambda y: channel.lane_clear(net, y, via_x), rails)
    router.add(net, "met4",
               Box(via_x - WIDTH / 2, rail_y - RAIL / 2, strap_x1 + 2.0, rail_y + RAIL / 2))
    router.stack(net, via_x, rail_y, "met3", "met4")
    channel.reach(net, rail_y, via_x)

    net = placed.nets["bottom"]
    middle = snap((plate_y1 + plate_y2) / 2)
    heights = [y for y in steps(middle, plate_y1 + 1.0) + steps(middle, plate_y2 - 1.0)
               if abs(y - rail_y) >= LANE_STEP]
    y = _first(lambda y: channel.lane_clear(net, y, strap_x1), heights)
    router.add(net, "met3", Box(strap_x1 - 0.2, y - WIDTH / 2, strap_x1 + 0.5, y + WIDTH / 2))
    channel.reach(net, y, strap_x1)
