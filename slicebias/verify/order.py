# ==========================================================================
# order.py  matched unit order held against the GDS
# ==========================================================================

import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from slicebias.prim.mirror_layout import placement
from slicebias.prim.pnp import PATTERNS
from slicebias.tech import layers as L
from slicebias.verify.marks import _read_layout, _read_marks

# ---------------------------------------------------------------------------
# Layers and limits
# ---------------------------------------------------------------------------
DRAWN = {
    "diff":    L.DIFF,
    "tap":     L.TAP,
    "poly":    L.POLY,
    "polyres": L.POLYRES,
    "pnp":     L.PNP,
    "licon":   L.LICON,
    "li":      L.LI,
    "mcon":    L.MCON,
    "met1":    L.MET1,
    "via1":    L.VIA1,
    "met2":    L.MET2,
    "via2":    L.VIA2,
    "met3":    L.MET3,
}
PINS = {"met1": L.MET1_PIN, "met2": L.MET2_PIN, "met3": L.MET3_PIN}

# sd is diffusion less gate, head is poly less the resistor body
CONDUCTORS = ("sd", "tap", "head", "licon", "li", "mcon", "met1", "via1", "met2", "via2",
              "met3")
CONTACTS = (("sd", "licon"), ("tap", "licon"), ("head", "licon"), ("licon", "li"),
            ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
            ("met2", "via2"), ("via2", "met3"))

FIELDS = {
    "mirror":    ("ratios",),
    "pair":      ("units",),
    "res_array": ("segments",),
    "pnp_array": ("ratio", "pattern"),
}

# Every drawn coordinate is on the 5 nm grid, so a centroid of the promised
# order lands within a few nm of its place and any slot swap is a pitch off.
TOLERANCE = 0.01    # um, centroid to its promised place
LINE      = 0.25    # um, units closer than this across a row or column share it
SLACK     = 1e-6


# ===========================================================================
# Results
# ===========================================================================
@dataclass
class Result:
    cell: str
    group: str
    primitive: str = ""
    units: int = 0
    offset: float | None = None
    reasons: list = field(default_factory=list)
    status: str = "PASS"

    def fail(self, reason):
        self.status = "FAIL"
        self.reasons.append(reason)
        return self

    def line(self):
        text = f"{self.status:4}  {self.cell}  {self.group}"
        if self.units:
            text += f"  ({self.primitive}, {self.units} unit{'' if self.units == 1 else 's'})"
        elif self.primitive:
            text += f"  ({self.primitive})"
        if self.offset is not None:
            text += f"  offset {self.offset:.3f} um"
        if self.reasons:
            text += ": " + "; ".join(self.reasons)
        return text


# ===========================================================================
# Drawn units
# ===========================================================================
@dataclass(eq=False)
class Unit:
    x: float
    y: float
    nets: tuple     # label names of each terminal's net, "" where unlabelled
    ids: tuple      # cluster id of each terminal's net


class Drawn:
    """Connectivity of one cell from its shapes and pin labels.

    The cell is flattened in place, so the layout is not written back.
    """

    def __init__(self, layout, top):
        top.flatten(True)
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def index(spec):
            found = layout.find_layer(*spec)
            return layout.layer(*spec) if found is None else found

        layers = {name: self.l2n.make_polygon_layer(index(spec), name)
                  for name, spec in DRAWN.items()}
        texts = {name: self.l2n.make_text_layer(index(spec), f"{name}_pin")
                 for name, spec in PINS.items()}

        # unit bodies and their terminals
        diff, poly = layers["diff"], layers["poly"]
        self.gate = diff & poly
        self.emitter = (diff - poly) & layers["pnp"]
        self.body = layers["polyres"] & poly
        layers["sd"] = diff - poly
        layers["head"] = poly - layers["polyres"]
        for name in ("sd", "head"):
            self.l2n.register(layers[name], name)
        self.sd, self.head = layers["sd"], layers["head"]

        for name in CONDUCTORS:
            self.l2n.connect(layers[name])
        for lower, upper in CONTACTS:
            self.l2n.connect(layers[lower], layers[upper])
        for name, text in texts.items():
            self.l2n.connect(layers[name], text)
        self.l2n.extract_netlist()

    def _point(self, polygon):
        """A point inside `polygon`, in um."""
        centre = polygon.bbox().center()
        if not polygon.inside(centre):
            centre = polygon.decompose_trapezoids()[0].bbox().center()
        return db.DPoint(centre.x * self.dbu, centre.y * self.dbu)

    def units(self, bodies, terminals):
        """One Unit per body polygon, with the nets of the terminal shapes
        that touch or overlap it."""
        found = []
        for polygon in bodies.each():
            nets = [self.l2n.probe_net(terminals, self._point(piece))
                    for piece in terminals.interacting(db.Region(polygon)).each()]
            centre = polygon.bbox().center()
            found.append(Unit(centre.x * self.dbu, centre.y * self.dbu,
                              tuple((net.name or "") if net else "" for net in nets),
                              tuple(net.cluster_id if net else None for net in nets)))
        return sorted(found, key=lambda unit: (unit.x, unit.y))

    def gates(self):
        return self.units(self.gate, self.sd)

    def emitters(self):
        return self.units(self.emitter, self.sd)

    def resistors(self):
        return self.units(self.body, self.head)


def _member(unit, names):
    """The one of `names` that labels a terminal net of `unit`, else None."""
    hits = {label for net in unit.nets for label in net.split(",") if label in names}
    return hits.pop() if len(hits) == 1 else None


def _lines(values):
    """Median of each line of units, a line being values that lie closer
    than LINE to the next, lowest first."""
    lines = []
    for value in sorted(values):
        if lines and value - lines[-1][-1] < LINE:
            lines[-1].append(value)
        else:
            lines.append([value])
    return [statistics.median(line) for line in lines]


def _centre(units):
    """Middle between the outer columns and between the outer rows of
    units. Each line is taken at its median, so that one moved unit does
    not move the centre."""
    if not units:
        return 0.0, 0.0
    xs, ys = _lines(unit.x for unit in units), _lines(unit.y for unit in units)
    return (xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2


def _pitch(units):
    """Median step between neighbouring units of a row, so that one moved
    unit does not move it."""
    xs = sorted(unit.x for unit in units)
    steps = [b - a for a, b in zip(xs, xs[1:]) if b - a > TOLERANCE]
    return statistics.median(steps) if steps else 0.0


def _mean(members):
    return (sum(unit.x for unit in members) / len(members),
            sum(unit.y for unit in members) / len(members))


def _held(result, members, target, where):
    """Hold the centroid of `members` to `target` (x, y)."""
    if not members:
        return result.fail(f"group not found: no unit drawn on {result.group}")
    if len(members) != result.units:
        result.fail(f"{len(members)} units drawn on {result.group}, {result.units} promised")
    x, y = _mean(members)
    noun = "unit" if result.units == 1 else "centroid"
    errors = {"x": abs(x - target[0]), "y": abs(y - target[1])}
    result.offset = max(errors.values())
    for axis, error in errors.items():
        if error > TOLERANCE + SLACK:
            result.fail(f"{noun} {error:.3f} um off {where} in {axis}")
    return result


# ===========================================================================
# Promises
# ===========================================================================
def _count(value, even=False):
    """`value` if it is a whole unit count (even where asked), else None."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 1 or (even and value % 2):
        return None
    return value


def _mirror(cell, mark, drawn):
    """Each output's centroid at the centroid of its slots in
    placement(ratios). That is the row centre where the units pair up
    around it, and the unit's own slot for an output of one unit."""
    ratios = mark["ratios"]
    if not isinstance(ratios, list) or not ratios or any(_count(ratio) is None for ratio in ratios):
        return [Result(cell, mark["name"], "mirror").fail(
            f"field ratios is not a list of unit counts: {ratios!r}")]
    slots = placement(ratios)
    total = len(slots)
    outputs = [f"d{index}" for index in range(len(ratios))]

    gates = drawn.gates()
    centre = _centre(gates)
    pitch = _pitch(gates)
    results = []
    for index, output in enumerate(outputs):
        promised = [slot for slot, owner in enumerate(slots) if owner == index]
        shift = sum(promised) / len(promised) - (total - 1) / 2
        if abs(shift) < SLACK:
            where = "the row centre"
        elif len(promised) == 1:
            where = f"slot {promised[0]} of 0 to {total - 1}"
        else:
            where = f"the centroid of slots {', '.join(map(str, promised))}"
        members = [unit for unit in gates if _member(unit, outputs) == output]
        result = Result(cell, output, "mirror", ratios[index])
        results.append(_held(result, members, (centre[0] + shift * pitch, centre[1]), where))
    return results


def _pair(cell, mark, drawn):
    """A and B, found by drain, share the array centre in both axes."""
    units = _count(mark["units"], even=True)
    if units is None:
        return [Result(cell, mark["name"], "pair").fail(
            f"field units is not an even unit count: {mark['units']!r}")]
    gates = drawn.gates()
    centre = _centre(gates)
    drains = ("da", "db")
    return [_held(Result(cell, drain, "pair", units),
                  [unit for unit in gates if _member(unit, drains) == drain],
                  centre, "the array centre")
            for drain in drains]


def _reach(resistors, start, stop):
    """Resistors on the chain from net `start`, not passing net `stop`."""
    names = {}
    for unit in resistors:
        for name, net in zip(unit.nets, unit.ids):
            if net is not None:
                names[net] = name
    frontier = [net for net, name in names.items() if start in name.split(",")]
    seen_nets, found = set(frontier), []
    while frontier:
        net = frontier.pop()
        for unit in resistors:
            if net in unit.ids and unit not in found:
                found.append(unit)
                for other in unit.ids:
                    if other is None or other in seen_nets:
                        continue
                    seen_nets.add(other)
                    if stop not in names[other].split(","):
                        frontier.append(other)
    return found


def _res_array(cell, mark, drawn):
    """Halves a to m and m to b alternate strip by strip, and each half's
    centroid lies half a strip pitch from the array centre, the nearest
    that two alternating halves can come."""
    segments = _count(mark["segments"], even=True)
    if segments is None:
        return [Result(cell, mark["name"], "res_array").fail(
            f"field segments is not an even strip count: {mark['segments']!r}")]
    resistors = drawn.resistors()
    centre = _centre(resistors)
    pitch = _pitch(resistors)
    halves = {"a-m": _reach(resistors, "a", "m"), "m-b": _reach(resistors, "b", "m")}
    row = sorted((unit.x, name) for name, members in halves.items() for unit in members)

    results = []
    for name, members in halves.items():
        result = Result(cell, name, "res_array", segments // 2)
        side = -1 if members and _mean(members)[0] < centre[0] else 1
        where = f"half a strip pitch {'left' if side < 0 else 'right'} of the array centre"
        _held(result, members, (centre[0] + side * pitch / 2, centre[1]), where)
        other = halves["m-b" if name == "a-m" else "a-m"]
        shared = [unit for unit in members if unit in other]
        if shared:
            result.fail(f"{len(shared)} strips lie on both halves")
        for index, (first, second) in enumerate(zip(row, row[1:])):
            if first[1] == second[1] == name:
                result.fail(f"not interleaved: strips {index} and {index + 1} from the left "
                            f"both lie on {name}")
        results.append(result)
    return results


def _pnp_array(cell, mark, drawn):
    """The 1x unit and the centroid of the ratio side on the array centre."""
    ratio = _count(mark["ratio"])
    if ratio is None or mark["pattern"] not in PATTERNS:
        return [Result(cell, mark["name"], "pnp_array").fail(
            f"fields ratio and pattern do not name a known array: "
            f"{mark['ratio']!r}, {mark['pattern']!r}")]
    emitters = drawn.emitters()
    centre = _centre(emitters)
    sides = ("e1", "e0")
    return [_held(Result(cell, side, "pnp_array", count),
                  [unit for unit in emitters if _member(unit, sides) == side],
                  centre, "the array centre")
            for side, count in zip(sides, (1, ratio))]


RULES = {"mirror": _mirror, "pair": _pair, "res_array": _res_array, "pnp_array": _pnp_array}


# ===========================================================================
# Files
# ===========================================================================
def results(gds_path, marks_path):
    """One Result per promised group, or file-level failures.

    Each promise names the cell that its primitive drew, which is the top
    cell or, inside a guard ring or a block, a cell below it; that cell is
    judged on its own shapes and pin labels.
    """
    record, marks_error = _read_marks(marks_path)
    layout, gds_error = _read_layout(gds_path)
    name = record["cell"] if record else Path(marks_path).stem
    file_result = Result(name, "-")
    for error in (marks_error, gds_error):
        if error:
            file_result.fail(error)
    if file_result.status == "FAIL":
        return [file_result]

    promises = [mark for mark in record["marks"]
                if isinstance(mark, dict) and mark.get("kind") == "order"]
    if not promises:
        file_result.status = "NOTE"
        file_result.reasons.append("declares no unit order")
        return [file_result]

    drawn = {}
    checked = []
    for index, mark in enumerate(promises):
        label = mark.get("name") if isinstance(mark.get("name"), str) else f"order #{index}"
        primitive = mark.get("primitive")
        if primitive not in RULES:
            checked.append(Result(name, label).fail(
                f"order promised by a cell of unknown kind {primitive!r}; "
                f"known: {', '.join(RULES)}"))
            continue
        missing = [key for key in ("name", "cell") + FIELDS[primitive] if key not in mark]
        if missing:
            checked.append(Result(name, label, primitive).fail(
                f"missing field {', '.join(missing)}"))
            continue

        judged = mark["cell"]
        if not isinstance(judged, str) or layout.cell(judged) is None:
            checked.append(Result(name, label, primitive).fail(
                f"cell {judged!r} is not in {gds_path}"))
            continue
        if judged not in drawn:
            drawn[judged] = Drawn(layout, layout.cell(judged))
        shown = name if judged == name else f"{name}/{judged}"
        checked += RULES[primitive](shown, mark, drawn[judged])
    return checked


# ===========================================================================
# Command line
# ===========================================================================
USAGE = "usage: python -m slicebias.verify.order GDS MARKS_JSON [GDS MARKS_JSON ...]"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or len(argv) % 2 or any(arg in ("-h", "--help") for arg in argv):
        print(USAGE, file=sys.stderr)
        return 2

    cells = groups = failures = 0
    worst = 0.0
    for gds_path, marks_path in zip(argv[0::2], argv[1::2]):
        cells += 1
        for result in results(gds_path, marks_path):
            print(result.line())
            if result.group != "-":
                groups += 1
            if result.status == "FAIL":
                failures += 1
            if result.offset is not None:
                worst = max(worst, result.offset)

    print(f"order check: {cells} cells, {groups} groups, {failures} failures, "
          f"worst offset {worst:.3f} um")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
