# ==========================================================================
# picture.py  PNG of a cell's layout, drawn from its GDS
# ==========================================================================

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH  = 1200
HEIGHT = 1050


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise RuntimeError(f"layer properties file not found: {path}")
    return path


def write(gds, png, width=WIDTH, height=HEIGHT):
    """Draw every level of the GDS's top cell into `png`, fitted to the frame."""
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise FileNotFoundError(f"GDS not found: {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    if not png.is_file() or png.stat().st_size == 0:
        raise RuntimeError(f"no picture written to {png}")
    return png
