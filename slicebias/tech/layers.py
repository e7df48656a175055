# ==========================================================================
# layers.py  sky130A layer numbers from the kit's KLayout map
# ==========================================================================

import os
import re
from pathlib import Path


def layer_properties_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / "libs.tech" / "klayout" / "tech" / f"{pdk}.lyp"
    if not path.is_file():
        raise RuntimeError(f"layer properties file not found: {path}")
    return path


def read_layer_map(path):
    """Map 'name.purpose' to (layer, datatype) from a KLayout .lyp file."""
    text = Path(path).read_text()
    table = {}
    for name, layer, datatype in re.findall(
            r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        table[name] = (int(layer), int(datatype))
    if not table:
        raise RuntimeError(f"no layers read from {path}")
    return table


MAP = read_layer_map(layer_properties_path())


def layer(name):
    try:
        return MAP[name]
    except KeyError:
        raise KeyError(f"layer {name} is not in the kit's layer map") from None


# drawing layers
NWELL   = layer("nwell.drawing")
DIFF    = layer("diff.drawing")
TAP     = layer("tap.drawing")
PSDM    = layer("psdm.drawing")
NSDM    = layer("nsdm.drawing")
POLY    = layer("poly.drawing")
POLYRES = layer("poly.res")
NPC     = layer("npc.drawing")
RPM     = layer("rpm.drawing")
URPM    = layer("urpm")
HVI     = layer("hvi.drawing")
LICON   = layer("licon1.drawing")
LI      = layer("li1.drawing")
MCON    = layer("mcon.drawing")
MET1    = layer("met1.drawing")
VIA1    = layer("via.drawing")
MET2    = layer("met2.drawing")
VIA2    = layer("via2.drawing")
MET3    = layer("met3.drawing")
VIA3    = layer("via3.drawing")
MET4    = layer("met4.drawing")
CAPM    = layer("capm.drawing")
PNP     = layer("pnp.drawing")
BOUNDARY = layer("prBoundary.boundary")

# labels and pins
LI_LABEL   = layer("li1.label")
MET1_LABEL = layer("met1.label")
MET2_LABEL = layer("met2.label")
MET3_LABEL = layer("met3.label")
MET4_LABEL = layer("met4.label")
LI_PIN     = layer("li1.pin")
MET1_PIN   = layer("met1.pin")
MET2_PIN   = layer("met2.pin")
MET3_PIN   = layer("met3.pin")
MET4_PIN   = layer("met4.pin")
