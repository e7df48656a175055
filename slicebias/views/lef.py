# ==========================================================================
# lef.py  LEF abstract of a cell, written from its GDS
# ==========================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from slicebias.tech import layers as L

# ---------------------------------------------------------------------------
# Layers and pin kinds
# ---------------------------------------------------------------------------
# LEF name, drawing, pin purpose
METALS = [
    ("li1",  L.LI,                      L.LI_PIN),
    ("met1", L.MET1,                    L.MET1_PIN),
    ("met2", L.MET2,                    L.MET2_PIN),
    ("met3", L.MET3,                    L.MET3_PIN),
    ("met4", L.MET4,                    L.MET4_PIN),
    ("met5", L.layer("met5.drawing"),   L.layer("met5.pin")),
]

DIRECTION = {"supply": "INOUT", "inout": "INOUT", "input": "INPUT", "output": "OUTPUT"}
GROUNDS   = ("vss", "gnd")

# Metal is grown by this much before it is blocked, which closes gaps under
# 0.4 um. No wire of li1 to met5 fits in such a gap with its spacing on both
# sides, so the router loses nothing and the OBS list stays short.
HALO = 0.2                      # um
GRID = 0.001                    # um, the GDS's database unit


class LefError(Exception):
    pass


def _um(value):
    """Database units as micrometres with three decimals, exactly."""
    sign = "-" if value < 0 else ""
    value = abs(value)
    return f"{sign}{value // 1000}.{value % 1000:03d}"


def _rect(box):
    return " ".join(_um(v) for v in (box.left, box.bottom, box.right, box.top))


def _rectangles(region):
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = [polygon.bbox() for polygon in pieces.each()]
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


# ---------------------------------------------------------------------------
# Reading the GDS
# ---------------------------------------------------------------------------

def _top_cell(gds, cell_name):
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"GDS not found: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"GDS {gds} could not be read: {error}") from None
    if abs(layout.dbu - GRID) > 1e-12:
        raise LefError(f"GDS {gds} has a grid of {layout.dbu:g} um, not {GRID:g} um")
    names = [cell.name for cell in layout.top_cells()]
    if names != [cell_name]:
        raise LefError(f"top cell of {gds} is {', '.join(names) or 'missing'}, not {cell_name}")
    top = layout.top_cells()[0]
    if top.bbox().empty():
        raise LefError(f"cell {cell_name} in {gds} is empty")
    return layout, top


def _pins(layout, top, ports):
    """{port: (metal name, [boxes])} from the pin texts of the top cell."""
    found = {}
    for metal, drawing, pin_spec in METALS:
        index = layout.find_layer(*pin_spec)
        if index is None:
            continue
        shapes = db.Region(top.shapes(index)).merged()
        drawn_index = layout.find_layer(*drawing)
        drawn = (db.Region(top.begin_shapes_rec(drawn_index)).merged()
                 if drawn_index is not None else db.Region())

        for text in top.shapes(index).each(db.Shapes.STexts):
            name = text.text_string
            point = db.Point(text.text_trans.disp.x, text.text_trans.disp.y)
            if name not in ports:
                raise LefError(f"pin text {name} on {metal} names no port of {top.name}")
            if name in found and found[name][0] != metal:
                raise LefError(f"port {name} has pins on both {found[name][0]} and {metal}")
            under = [polygon for polygon in shapes.each() if polygon.inside(point)]
            if not under:
                raise LefError(f"pin text {name} at ({_um(point.x)}, {_um(point.y)}) "
                               f"lies on no {metal} pin shape")
            pin = db.Region()
            for polygon in under:
                pin.insert(polygon)
            if not (pin - drawn).is_empty():
                box = pin.bbox()
                raise LefError(f"pin {name} at ({_rect(box)}) does not lie wholly "
                               f"on {metal} drawing")
            boxes = found.setdefault(name, (metal, []))[1]
            for box in _rectangles(pin):
                if box not in boxes:
                    boxes.append(box)

    missing = [port for port in ports if port not in found]
    if missing:
        raise LefError(f"no pin text for port {', '.join(missing)} in the top cell of {top.name}")
    return {port: (metal, sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right)))
            for port, (metal, boxes) in found.items()}


def _obstructions(layout, top, pins):
    """{metal name: [boxes]} covering all metal that no pin covers."""
    halo = round(HALO / GRID)
    frame = db.Region(top.bbox())
    result = {}
    for metal, drawing, _pin_spec in METALS:
        index = layout.find_layer(*drawing)
        if index is None:
            continue
        drawn = db.Region(top.begin_shapes_rec(index)).merged()
        if drawn.is_empty():
            continue
        pin = db.Region()
        for pin_metal, boxes in pins.values():
            if pin_metal == metal:
                for box in boxes:
                    pin.insert(box)

        # A hole ringed by metal of its own layer can't be reached on that
        # layer, so holes are filled.
        blob = ((drawn.sized(halo) & frame).merged()).hulls()

        # Near a pin only the drawn metal is blocked, which keeps the pin's
        # sides open to the router.
        blocked = (blob - pin.sized(halo)) + (drawn - pin)
        result[metal] = _rectangles(blocked - pin)
    return result


# ---------------------------------------------------------------------------
# Writing the LEF
# ---------------------------------------------------------------------------

def _use(port, direction):
    if direction != "supply":
        return "SIGNAL"
    return "GROUND" if port.lower().startswith(GROUNDS) else "POWER"


def abstract(gds, cell_name, ports, directions):
    """Text of a LEF 5.8 MACRO for `cell_name` from its GDS."""
    for port in ports:
        if port not in directions:
            raise LefError(f"port {port} of {cell_name} has no direction")
        if directions[port] not in DIRECTION:
            raise LefError(f"port {port} of {cell_name} has direction {directions[port]!r}, "
                           f"not one of {', '.join(DIRECTION)}")

    layout, top = _top_cell(gds, cell_name)
    pins = _pins(layout, top, ports)
    obstructions = _obstructions(layout, top, pins)
    frame = top.bbox()

    lines = [
        f"# Generated by slicebias.views.lef from the GDS of {cell_name}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  ORIGIN {_um(-frame.left)} {_um(-frame.bottom)} ;",
        f"  SIZE {_um(frame.width())} BY {_um(frame.height())} ;",
        "  SYMMETRY X Y ;",
    ]

    for port in ports:
        metal, boxes = pins[port]
        lines += [f"  PIN {port}",
                  f"    DIRECTION {DIRECTION[directions[port]]} ;",
                  f"    USE {_use(port, directions[port])} ;",
                  "    PORT",
                  f"      LAYER {metal} ;"]
        lines += [f"        RECT {_rect(box)} ;" for box in boxes]
        lines += ["    END", f"  END {port}"]

    if any(obstructions.values()):
        lines.append("  OBS")
        for metal, boxes in obstructions.items():
            if boxes:
                lines.append(f"    LAYER {metal} ;")
                lines += [f"      RECT {_rect(box)} ;" for box in boxes]
        lines.append("  END")

    lines += [f"END {cell_name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(gds, cell_name, ports, directions, path):
    text = abstract(gds, cell_name, ports, directions)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_cell(cell, gds, path):
    """LEF of a slicebias Cell, with its own ports and directions."""
    return write(gds, cell.name, cell.ports, cell.directions, path)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _catalogued(cell_name):
    from slicebias.catalogue import CONFIGS

    for cells in CONFIGS.values():
        if cell_name in cells:
            return cells[cell_name]()
    raise LefError(f"cell {cell_name} is in no configuration of the catalogue")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.views.lef",
                                     description="LEF abstract of a catalogued cell from its GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        cell = _catalogued(args.cell)
        path = write(args.gds, args.cell, cell.ports, cell.directions, args.out)
    except (LefError, OSError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
