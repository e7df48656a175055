# ==========================================================================
# marks.py  guard ring and dummy presence check
# ==========================================================================

import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from slicebias.tech import layers as L

# ---------------------------------------------------------------------------
# Layers and limits
# ---------------------------------------------------------------------------
LAYERS = {
    "tap":   L.TAP,
    "licon": L.LICON,
    "li":    L.LI,
    "mcon":  L.MCON,
    "met1":  L.MET1,
    "diff":  L.DIFF,
    "psdm":  L.PSDM,
    "nsdm":  L.NSDM,
    "nwell": L.NWELL,
    "pnp":   L.PNP,
    "poly":  L.POLY,
    "npc":   L.NPC,
    "rpm":   L.RPM,
    "urpm":  L.URPM,
    "hvi":   L.HVI,
}

# Widest gap in um that may be bridged before a ring layer must form a loop.
# A contact row at minimum spacing leaves 0.17 um (licon) or 0.19 um (mcon)
# between cuts and the ring corners leave at most 0.41 um, while one missing
# cut opens 0.51 um (licon) or 0.55 um (mcon). The joints live here and not in
# the marks file, so that a drawing bug cannot relax them.
JOINTS = {
    "tap":   0.0,
    "licon": 0.50,
    "li":    0.0,
    "mcon":  0.50,
    "met1":  0.0,
    "psdm":  0.0,
    "nsdm":  0.0,
    "nwell": 0.0,
}

RINGS = {
    "psub":  ("tap", "licon", "li", "mcon", "met1", "psdm"),
    "nwell": ("tap", "licon", "li", "mcon", "met1", "nsdm", "nwell"),
}

DUMMIES = {
    # device: (layers covering the dummy's box, cut layer needed inside it)
    "pnp":          (("diff", "psdm", "li", "pnp", "nwell"), "licon"),
    "res_high_po":  (("poly", "rpm", "npc"), "licon"),
    "res_xhigh_po": (("poly", "urpm", "npc"), "licon"),
    "pfet_g5v0d10v5": (("diff", "psdm", "nwell", "hvi"), "licon"),
    "nfet_g5v0d10v5": (("diff", "nsdm", "hvi"), "licon"),
}

# cut layers that a contacts mark may ask for in each of its boxes
CUTS = {"licon", "mcon"}

FIELDS = {
    "guard_ring": ("name", "kind", "ring", "net", "target", "outer", "inner"),
    "dummy":      ("name", "kind", "device", "box"),
    "collector":  ("name", "kind", "box"),
    "contacts":   ("name", "kind", "layer", "boxes"),
    "order":      ("name", "kind", "primitive", "cell"),
}
# judged by slicebias.verify.order
INFORMATIONAL = {"collector", "order"}
RECORD_KEYS   = ("cell", "ports", "marks")

TOLERANCE = 0.01    # um added around the declared annulus


# ===========================================================================
# Results
# ===========================================================================
@dataclass
class Result:
    cell: str
    mark: str
    kind: str
    reasons: list = field(default_factory=list)
    status: str = "PASS"

    def fail(self, reason):
        self.status = "FAIL"
        self.reasons.append(reason)
        return self

    def line(self):
        text = f"{self.status:4}  {self.cell}  {self.mark}"
        if self.kind:
            text += f"  ({self.kind})"
        if self.reasons:
            text += ": " + "; ".join(self.reasons)
        return text

    def failures(self):
        if self.status != "FAIL":
            return []
        return [f"{self.cell} {self.mark}: {reason}" for reason in self.reasons]


# ===========================================================================
# Flattened layout
# ===========================================================================
class Flat:
    """Merged, flattened layer regions of one cell, read on first use."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            if index is None:
                region = db.Region()
            else:
                region = db.Region(self.top.begin_shapes_rec(index))
            region.merge()
            self.regions[name] = region
        return self.regions[name]

    def box(self, values):
        x1, y1, x2, y2 = (round(value / self.dbu) for value in values)
        return db.Box(x1, y1, x2, y2)

    def units(self, microns):
        return round(microns / self.dbu)


# ===========================================================================
# Mark checks
# ===========================================================================
def _box_field(mark, key):
    """Four numbers with x1 < x2 and y1 < y2, else None."""
    values = mark.get(key)
    if not isinstance(values, list) or len(values) != 4:
        return None
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
               for value in values):
        return None
    x1, y1, x2, y2 = values
    if x1 >= x2 or y1 >= y2:
        return None
    return values


def _check_guard_ring(flat, mark, result):
    ring = mark["ring"]
    if ring not in RINGS:
        return result.fail(f"unknown ring {ring!r}; known: {', '.join(RINGS)}")
    boxes = {}
    for key in ("target", "inner", "outer"):
        boxes[key] = _box_field(mark, key)
        if boxes[key] is None:
            result.fail(f"field {key} is not a box [x1, y1, x2, y2]")
    if result.status == "FAIL":
        return result

    target = flat.box(boxes["target"])
    inner = flat.box(boxes["inner"])
    outer = flat.box(boxes["outer"])
    slack = flat.units(TOLERANCE)
    if not target.inside(inner.enlarged(-slack, -slack)):
        return result.fail("inner box does not clear the target by the tolerance")
    if not inner.inside(outer) or inner == outer:
        return result.fail("outer box does not enclose the inner box")

    # only shapes inside the annulus count
    annulus = db.Region(outer.enlarged(slack, slack)) - db.Region(inner.enlarged(-slack, -slack))
    wanted = db.Region(target)

    for name in RINGS[ring]:
        shapes = flat.region(name) & annulus
        if shapes.is_empty():
            result.fail(f"layer {name}: nothing drawn in the ring annulus")
            continue
        joint = flat.units(JOINTS[name])
        if joint > 0:
            half = (joint + 1) // 2
            shapes = shapes.sized(half).sized(-half) & annulus
        if not (wanted - shapes.holes()).is_empty():
            result.fail(f"layer {name}: open, no closed loop around the target "
                        f"(joint {JOINTS[name]:g} um)")
    return result


def _check_dummy(flat, mark, result):
    device = mark["device"]
    if device not in DUMMIES:
        return result.fail(f"unknown dummy device {device!r}; known: {', '.join(DUMMIES)}")
    values = _box_field(mark, "box")
    if values is None:
        return result.fail("field box is not a box [x1, y1, x2, y2]")

    cover, cut = DUMMIES[device]
    emitter = db.Region(flat.box(values))
    for name in cover:
        if not (emitter - flat.region(name)).is_empty():
            result.fail(f"layer {name}: does not cover the emitter box")
    if flat.region(cut).inside(emitter).is_empty():
        result.fail(f"layer {cut}: no cut inside the emitter box")
    return result


def _check_contacts(flat, mark, result):
    layer = mark["layer"]
    if layer not in CUTS:
        return result.fail(f"unknown cut layer {layer!r}; known: {', '.join(sorted(CUTS))}")
    boxes = mark["boxes"]
    if not isinstance(boxes, list) or not boxes:
        return result.fail("field boxes is not a non-empty list of boxes")
    cuts = flat.region(layer)
    for index, _ in enumerate(boxes):
        values = _box_field({"box": boxes[index]}, "box")
        if values is None:
            result.fail(f"box {index} is not a box [x1, y1, x2, y2]")
            continue
        if cuts.inside(db.Region(flat.box(values))).is_empty():
            result.fail(f"layer {layer}: no cut inside box {index} {values}")
    return result


def _check_mark(flat, cell, mark, index):
    if not isinstance(mark, dict):
        return Result(cell, f"#{index}", "").fail("mark is not an object")
    name = mark.get("name")
    kind = mark.get("kind")
    label = name if isinstance(name, str) and name else f"#{index}"
    result = Result(cell, label, kind if isinstance(kind, str) else "")

    if kind not in FIELDS:
        return result.fail(f"unknown kind {kind!r}; known: {', '.join(FIELDS)}")
    missing = [key for key in FIELDS[kind] if key not in mark]
    if missing:
        return result.fail(f"missing field {', '.join(missing)}")
    if not isinstance(name, str) or not name:
        return result.fail("field name is not a string")

    if kind in INFORMATIONAL:
        result.status = "INFO"
        result.reasons.append("listed, not judged")
        return result
    if kind == "guard_ring":
        return _check_guard_ring(flat, mark, result)
    if kind == "contacts":
        return _check_contacts(flat, mark, result)
    return _check_dummy(flat, mark, result)


# ===========================================================================
# Files
# ===========================================================================
def _read_marks(marks_path):
    """The marks record, or (None, reason)."""
    path = Path(marks_path)
    if not path.is_file():
        return None, f"marks file not found: {path}"
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        return None, f"marks file unreadable: {path}: {error}"
    except json.JSONDecodeError as error:
        return None, f"marks file is not JSON: {path}: {error}"
    if not isinstance(record, dict):
        return None, f"marks file does not hold an object: {path}"
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        return None, f"marks file lacks {', '.join(missing)}: {path}"
    if not isinstance(record["cell"], str) or not record["cell"]:
        return None, f"marks file field cell is not a name: {path}"
    if not isinstance(record["marks"], list):
        return None, f"marks file field marks is not a list: {path}"
    return record, None


def _read_layout(gds_path):
    """The layout, or (None, reason)."""
    path = Path(gds_path)
    if not path.is_file():
        return None, f"GDS not found: {path}"
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:      # klayout raises RuntimeError and others
        return None, f"GDS unreadable: {path}: {error}"
    if layout.cells() == 0:
        return None, f"GDS holds no cells: {path}"
    return layout, None


def results(gds_path, marks_path):
    """One Result per mark, or file-level failures."""
    record, marks_error = _read_marks(marks_path)
    layout, gds_error = _read_layout(gds_path)
    cell = record["cell"] if record else Path(marks_path).stem

    file_result = Result(cell, "-", "files")
    for error in (marks_error, gds_error):
        if error:
            file_result.fail(error)
    if file_result.status == "FAIL":
        return [file_result]

    top = layout.cell(cell)
    if top is None:
        names = ", ".join(layout.cell(index).name for index in layout.each_top_cell())
        return [file_result.fail(f"cell {cell} is not in {gds_path} (top cells: {names})")]

    # A cell that declares nothing passes only where its catalogue entry
    # says why it has no ring, dummy or contact to declare.
    marks = record["marks"]
    if not marks:
        reason = record.get("no_marks")
        if not isinstance(reason, str) or not reason.strip():
            return [file_result.fail("marks list is empty and the catalogue gives no reason")]
        file_result.status = "NOTE"
        file_result.reasons.append(f"marks list is empty: {reason.strip()}")
        return [file_result]

    flat = Flat(layout, top)
    checked = [_check_mark(flat, cell, mark, index) for index, mark in enumerate(marks)]

    seen = set()
    for result in checked:
        if result.mark in seen:
            result.fail("duplicate mark name")
        seen.add(result.mark)
    return checked


def check(gds_path, marks_path):
    """Failure strings for one GDS and its marks; empty when all pass."""
    return [text for result in results(gds_path, marks_path) for text in result.failures()]


# ===========================================================================
# Required marks
# ===========================================================================
REQUIRED_KINDS = ("guard_ring", "dummy")


def _read_required(required_path):
    """(cell, [(name, kind), ...]) of a required list, or (None, reason)."""
    path = Path(required_path)
    if not path.is_file():
        return None, f"required file not found: {path}"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        return None, f"required file unreadable: {path}: {error}"

    cell, wanted = None, {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(words) != 2:
            return None, f"{where}: line does not hold exactly two fields"
        if cell is None:
            if words[0] != "cell":
                return None, f"{where}: first line must be 'cell NAME'"
            cell = words[1]
            continue
        name, kind = words
        if kind not in REQUIRED_KINDS:
            return None, (f"{where}: unknown kind {kind!r}; "
                          f"known: {', '.join(REQUIRED_KINDS)}")
        if name in wanted:
            return None, f"{where}: {name} is listed twice"
        wanted[name] = kind

    if cell is None:
        return None, f"required file is empty: {path}"
    if not wanted:
        return None, f"required file lists no marks for {cell}: {path}"
    return (cell, list(wanted.items())), None


def required_results(required_path, marks_paths):
    """One Result per required mark, held against the declared marks of the
    cell that the required file names, or file-level failures."""
    required, error = _read_required(required_path)
    if error:
        return [Result(Path(required_path).name, "-", "required").fail(error)]
    cell, wanted = required

    checked = {}
    for marks_path in marks_paths:
        record, _ = _read_marks(marks_path)
        name = record["cell"] if record else Path(marks_path).stem
        checked.setdefault(name, []).append(record)
    if cell not in checked:
        names = ", ".join(sorted(checked)) or "none"
        return [Result(cell, "-", "required").fail(
            f"cell {cell} of {required_path} is not among the checked cells ({names})")]

    held = []
    for record in checked[cell]:
        if record is None:
            held.append(Result(cell, "-", "required").fail(
                f"marks file unreadable, so {len(wanted)} required marks are not held"))
            continue

        # the drawn check fails duplicates, so the first declaration stands
        declared = {}
        for mark in record["marks"]:
            if isinstance(mark, dict) and isinstance(mark.get("name"), str):
                declared.setdefault(mark["name"], mark.get("kind"))

        for name, kind in wanted:
            result = Result(cell, name, f"required {kind}")
            if name not in declared:
                result.fail("required, not declared")
            elif declared[name] != kind:
                result.fail(f"declared as {declared[name]!r}, required as {kind}")
            held.append(result)
    return held


def check_required(required_path, marks_paths):
    """Failure strings of one required list; empty when all are declared."""
    return [text for result in required_results(required_path, marks_paths)
            for text in result.failures()]


# ===========================================================================
# Command line
# ===========================================================================
USAGE = ("usage: python -m slicebias.verify.marks [--required FILE ...] "
         "GDS MARKS_JSON [GDS MARKS_JSON ...]")


def _arguments(argv):
    """(GDS and marks pairs, required files), or None on a usage error."""
    files, required = [], []
    items = iter(argv)
    for arg in items:
        if arg == "--required":
            path = next(items, None)
            if path is None:
                return None
            required.append(path)
        elif arg.startswith("--required="):
            required.append(arg.split("=", 1)[1])
        elif arg in ("-h", "--help") or arg.startswith("--"):
            return None
        else:
            files.append(arg)
    if not files or len(files) % 2:
        return None
    return list(zip(files[0::2], files[1::2])), required


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = _arguments(argv)
    if arguments is None:
        print(USAGE, file=sys.stderr)
        return 2
    pairs, required = arguments

    cells = marks = failures = 0
    for gds_path, marks_path in pairs:
        cells += 1
        for result in results(gds_path, marks_path):
            print(result.line())
            if result.mark != "-":
                marks += 1
            if result.status == "FAIL":
                failures += 1

    held = 0
    for required_path in required:
        for result in required_results(required_path, [marks for _, marks in pairs]):
            print(result.line())
            if result.mark != "-":
                held += 1
            if result.status == "FAIL":
                failures += 1

    summary = f"marks check: {cells} cells, {marks} marks"
    if required:
        summary += f", {held} required"
    print(f"{summary}, {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
