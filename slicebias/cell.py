# ==========================================================================
# cell.py  the Cell returned by every primitive and block
# ==========================================================================

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


@dataclass
class Cell:
    name: str
    ports: list
    netlist: str
    layout: db.Layout | None
    top: db.Cell | None
    marks: list = field(default_factory=list)
    subcells: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)

    def bbox(self):
        """Bounding box in micrometres as (x1, y1, x2, y2)."""
        if self.top is None:
            raise ValueError(f"{self.name} has no layout yet")
        b = self.top.dbbox()
        return (b.left, b.bottom, b.right, b.top)

    def full_netlist(self):
        """This cell's subcircuit after those of its own subcells."""
        seen, parts = {}, []

        def walk(cell):
            for sub in cell.subcells:
                walk(sub)
            if cell.name not in seen:
                seen[cell.name] = cell.netlist
                parts.append(cell.netlist.rstrip() + "\n")
            elif seen[cell.name] != cell.netlist:
                raise ValueError(f"two different subcircuits named {cell.name}")

        walk(self)
        return "\n".join(parts)

    def write(self, folder, no_marks=None, netlist=None):
        """Write GDS, schematic netlist and marks under `folder`.

        A cell without a layout writes its netlist only, and its GDS and
        marks paths are None. `no_marks` gives the reason why a cell declares
        no marks, for the marks check. `netlist` replaces the plain writer's
        full netlist, as the Hdl21 netlister gives it.
        """
        folder = Path(folder)
        paths = {
            "gds":   folder / "gds" / f"{self.name}.gds",
            "spice": folder / "spice" / f"{self.name}.spice",
            "marks": folder / "marks" / f"{self.name}.json",
        }
        for path in paths.values():
            path.parent.mkdir(parents=True, exist_ok=True)

        if self.layout is None:
            for kind in ("gds", "marks"):
                paths[kind].unlink(missing_ok=True)
                paths[kind] = None
        else:
            options = db.SaveLayoutOptions()
            options.add_cell(self.top.cell_index())
            self.layout.write(str(paths["gds"]), options)

        header = f"* {self.name}  schematic written by slicebias\n"
        paths["spice"].write_text(header + (self.full_netlist() if netlist is None else netlist))

        if paths["marks"] is not None:
            record = {"cell": self.name, "ports": list(self.ports),
                      "marks": self.marks}
            if no_marks:
                record["no_marks"] = no_marks
            paths["marks"].write_text(json.dumps(record, indent=1) + "\n")
        return paths


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout
