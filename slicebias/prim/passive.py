# ==========================================================================
# passive.py  poly resistor array and MIM capacitor
# ==========================================================================

from slicebias.cell import Cell
from slicebias.hand import kit as hand_kit
from slicebias.netlist.spice import Device, subckt
from slicebias.prim.mim_layout import mim_plate
from slicebias.prim.mos import check_count, check_size, size_tag
from slicebias.prim.res_layout import draw
from slicebias.tech import rules as R

RESISTORS = {
    "res_high_po":  "sky130_fd_pr__res_high_po",
    "res_xhigh_po": "sky130_fd_pr__res_xhigh_po",
}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Magic extracts a strip within RES_FIXED_MATCH of one of these widths as the
# kit's fixed-width device, as wide as the name says.
RES_FIXED_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_FIXED_MATCH  = 0.01

# ---------------------------------------------------------------------------
# Size ranges (um)
# ---------------------------------------------------------------------------
RES_MIN_WIDTH  = 0.35
RES_MAX_WIDTH  = 5.73
RES_MIN_LENGTH = 0.51     # Magic takes 0.16 off l for the body, which must be 0.35 long
RES_MAX_LENGTH = 500.0
MIM_MIN_SIDE   = 2.0
MIM_MAX_SIDE   = R.CAPM_MAX_SIDE
GRID           = 0.01


def snap(value):
    return round(value / GRID) * GRID


# ===========================================================================
# Resistor array
# ===========================================================================

def res_array(dev="res_high_po", segments=8, interdigitate=True, dummies=True,
              width=1.41, length=5.5):
    """Straight strips of width x length in series, joined in metal.

    With `interdigitate` the two halves alternate in the layout and the
    joint between them is brought out as port m. Ports: a, m (when
    interdigitated), b, sub. A dummy strip sits at each end with both
    terminals on sub, and a p-tap ring on sub closes the array.
    """
    if not isinstance(dev, str) or dev not in RESISTORS:
        raise ValueError(f"dev must be one of {', '.join(RESISTORS)}, got {dev!r}")
    model = RESISTORS[dev]
    segments = check_count("segments", segments)
    width = check_size("width", width, RES_MIN_WIDTH, RES_MAX_WIDTH)
    length = check_size("length", length, RES_MIN_LENGTH, RES_MAX_LENGTH)
    if interdigitate and segments % 2:
        raise ValueError(f"segments must be even to interdigitate two halves, got {segments}")
    _check_fixed_width(width)

    # series chain
    nodes = ["a"] + [f"n{index}" for index in range(1, segments)] + ["b"]
    if interdigitate:
        nodes[segments // 2] = "m"
    devices = [Device(f"XR_{index + 1}", [nodes[index], nodes[index + 1], "sub"], model,
                      {"w": width, "l": length})
               for index in range(segments)]
    if dummies:
        for index in (1, 2):
            devices.append(Device(f"XRD_{index}", ["sub", "sub", "sub"], model,
                                  {"w": width, "l": length}))

    name = (f"{dev}_w{size_tag(width)}_l{size_tag(length)}_s{segments}"
            + ("_i" if interdigitate else "") + ("" if dummies else "_nd"))
    ports = ["a", "m", "b", "sub"] if interdigitate else ["a", "b", "sub"]
    layout, top, marks = draw(name, dev, width, length, segments, interdigitate, dummies)
    if interdigitate:
        marks.append({"name": "unit_order", "kind": "order", "primitive": "res_array",
                      "cell": name, "segments": segments})
    return Cell(name, ports, subckt(name, ports, devices), layout, top, marks)


def _check_fixed_width(width):
    for fixed in RES_FIXED_WIDTHS:
        if 1e-6 < abs(width - fixed) < RES_FIXED_MATCH:
            raise ValueError(f"width {width} would extract as the kit's fixed width {fixed}; "
                             f"draw {fixed} or keep {RES_FIXED_MATCH} um off it")


def res_array_for(dev, resistance, segments, width, interdigitate=False, dummies=True):
    """res_array whose strips give `resistance` in all at 27 C, tt."""
    if dev == "res_xhigh_po":
        length = hand_kit.xhigh_strip_length(resistance, width, segments)
    elif dev == "res_high_po":
        body = resistance / segments - hand_kit.res_high_po_head(width)
        weff = hand_kit.res_high_po_effective_width(width)
        length = body * weff / hand_kit.res_high_po_sheet(27.0) - hand_kit.BODY_LENGTH_ADD
    else:
        raise ValueError(f"dev must be one of {', '.join(RESISTORS)}, got {dev!r}")
    return res_array(dev, segments, interdigitate, dummies, width, snap(length))


# ===========================================================================
# MIM capacitor
# ===========================================================================

def mim_cap(c=2e-12):
    """One square cap_mim_m3_1 plate of capacitance c (F) at nominal.

    Ports: top (met4 plate), bottom (met3 plate).
    """
    if isinstance(c, bool) or not isinstance(c, (int, float)):
        raise TypeError(f"c must be a capacitance in F, got {c!r}")
    low = hand_kit.mim_capacitance(MIM_MIN_SIDE, MIM_MIN_SIDE)
    high = hand_kit.mim_capacitance(MIM_MAX_SIDE, MIM_MAX_SIDE)
    if not low <= c <= high:
        raise ValueError(f"c must lie from {low:.3g} to {high:.3g} F for one plate, got {c}")
    side = snap(hand_kit.mim_side(c))

    # named by the capacitance asked for, which the passive check holds
    name = f"mim_cap_{size_tag(round(c * 1e12, 3))}pf"
    ports = ["top", "bottom"]
    device = Device("XC", ["top", "bottom"], MIM_MODEL, {"w": side, "l": side})
    layout, top, marks = mim_plate(name, side)
    return Cell(name, ports, subckt(name, ports, [device]), layout, top, marks)
