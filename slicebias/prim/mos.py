# ==========================================================================
# mos.py  5 V MOS mirror, pair and single device netlists
# ==========================================================================

import re

from slicebias.cell import Cell
from slicebias.netlist.spice import Device, subckt

DEVICES = {
    "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5",
    "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
}

# ---------------------------------------------------------------------------
# Kit size range of the 5 V devices (um), from the model bins
# ---------------------------------------------------------------------------
MIN_WIDTH  = 0.42
MIN_LENGTH = 0.5
MAX_WIDTH  = 100.0
MAX_LENGTH = 20.0
GRID       = 0.005

NET_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


# ===========================================================================
# Argument checks
# ===========================================================================

def model_of(dev):
    if not isinstance(dev, str) or dev not in DEVICES:
        raise ValueError(f"dev must be one of {', '.join(DEVICES)}, got {dev!r}")
    return DEVICES[dev]


def check_size(argument, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{argument} must be a number in um, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{argument} must lie from {low} to {high} um, got {value}")
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise ValueError(f"{argument} must be on the {GRID} um grid, got {value}")
    return float(value)


def check_count(argument, value, low=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{argument} must be an integer, got {value!r}")
    if value < low:
        raise ValueError(f"{argument} must be at least {low}, got {value}")
    return value


def check_name(argument, value):
    if not isinstance(value, str) or not NET_NAME.match(value.lower()):
        raise ValueError(f"{argument} must be a plain lower-case name, got {value!r}")
    return value.lower()


def size_tag(value):
    """4.0 -> '4', 1.41 -> '1p41'."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def unit(name, pins, model, w, l):
    return Device(name, pins, model, {"w": w, "l": l, "nf": 1})


# ===========================================================================
# Mirror
# ===========================================================================

def mirror(dev="pfet_g5v0d10v5", ratios=(1, 1, 1, 1), dummies=True, gates=None,
           w=4.0, l=8.0, names=None):
    """Current mirror of unit devices w/l, one drain port per output.

    `ratios` gives the unit count of each output. `gates` names the gate net
    of each output (default one net g); each distinct name becomes a port,
    so outputs on different gate nets never share a gate. `names` names the
    device of each output in the netlist. Ports: d0..dN-1, the gate nets in
    order of first use, s, b. A dummy sits at each end with every terminal
    on b.
    """
    model = model_of(dev)
    w = check_size("w", w, MIN_WIDTH, MAX_WIDTH)
    l = check_size("l", l, MIN_LENGTH, MAX_LENGTH)
    if not isinstance(ratios, (tuple, list)) or not ratios:
        raise ValueError(f"ratios must be a non-empty tuple of unit counts, got {ratios!r}")
    ratios = [check_count(f"ratios[{index}]", ratio) for index, ratio in enumerate(ratios)]
    outputs = len(ratios)

    if gates is None:
        gates = ["g"] * outputs
    if not isinstance(gates, (tuple, list)) or len(gates) != outputs:
        raise ValueError(f"gates must name one gate net for each of the {outputs} outputs")
    gates = [check_name(f"gates[{index}]", gate) for index, gate in enumerate(gates)]

    named = names is not None
    if names is None:
        names = [f"M{index}" for index in range(outputs)]
    if not isinstance(names, (tuple, list)) or len(names) != outputs:
        raise ValueError(f"names must name each of the {outputs} outputs")
    names = [check_name(f"names[{index}]", name).upper() for index, name in enumerate(names)]

    drains = [f"d{index}" for index in range(outputs)]
    groups = list(dict.fromkeys(gates))
    clash = set(groups) & set(drains + ["s", "b"])
    if clash:
        raise ValueError(f"gates may not reuse the port names {', '.join(sorted(clash))}")

    # devices
    devices = []
    for drain, gate, name, ratio in zip(drains, gates, names, ratios):
        for index in range(ratio):
            label = f"X{name}" if ratio == 1 else f"X{name}_{index + 1}"
            devices.append(unit(label, [drain, gate, "s", "b"], model, w, l))
    if dummies:
        for index in (1, 2):
            devices.append(unit(f"XD_{index}", ["b", "b", "b", "b"], model, w, l))

    kind = dev[0]
    cell_name = (f"mirror_{kind}_w{size_tag(w)}_l{size_tag(l)}_r{'_'.join(map(str, ratios))}"
                 f"_g{len(groups)}" + ("" if dummies else "_nd")
                 + ("_" + "_".join(names).lower() if named else ""))
    ports = drains + groups + ["s", "b"]
    from slicebias.prim.mirror_layout import draw
    layout, top, marks = draw(cell_name, dev, w, l, ratios, gates, dummies)
    marks.append({"name": "unit_order", "kind": "order", "primitive": "mirror",
                  "cell": cell_name, "ratios": list(ratios)})
    return Cell(cell_name, ports, subckt(cell_name, ports, devices), layout, top, marks)


# ===========================================================================
# Pair
# ===========================================================================

def pair(dev="pfet_g5v0d10v5", w=100.0, l=8.0, units=4, dummies=True, names=None):
    """Differential pair of two devices, each split into `units` units of w/units.

    The layout places the units as a cross-coupled quad (ABBA over BAAB).
    Ports: da, db, ga, gb, s, b. Dummies have every terminal on b.
    """
    model = model_of(dev)
    units = check_count("units", units)
    if units % 2:
        raise ValueError(f"units must be even for the cross-coupled quad, got {units}")
    w = check_size("w", w, MIN_WIDTH * units, MAX_WIDTH * units)
    l = check_size("l", l, MIN_LENGTH, MAX_LENGTH)
    unit_width = round(w / units / GRID) * GRID
    if abs(unit_width * units - w) > 1e-9:
        raise ValueError(f"w of {w} um does not split into {units} units on the {GRID} um grid")
    named = names is not None
    if names is None:
        names = ("A", "B")
    if not isinstance(names, (tuple, list)) or len(names) != 2:
        raise ValueError(f"names must name the two devices, got {names!r}")
    names = [check_name(f"names[{index}]", name).upper() for index, name in enumerate(names)]

    devices = []
    for side, name in zip("ab", names):
        for index in range(units):
            devices.append(unit(f"X{name}_{index + 1}", [f"d{side}", f"g{side}", "s", "b"],
                                model, unit_width, l))
    if dummies:
        for index in range(1, 5):
            devices.append(unit(f"XD_{index}", ["b", "b", "b", "b"], model, unit_width, l))

    cell_name = (f"pair_{dev[0]}_w{size_tag(w)}_l{size_tag(l)}_u{units}"
                 + ("" if dummies else "_nd")
                 + ("_" + "_".join(names).lower() if named else ""))
    ports = ["da", "db", "ga", "gb", "s", "b"]
    from slicebias.prim.pair_layout import draw_pair
    layout, top, marks = draw_pair(cell_name, dev, unit_width, l, units, dummies)
    marks.append({"name": "unit_order", "kind": "order", "primitive": "pair",
                  "cell": cell_name, "units": units})
    return Cell(cell_name, ports, subckt(cell_name, ports, devices), layout, top, marks)


# ===========================================================================
# Single device or series stack
# ===========================================================================

def mos(dev="nfet_g5v0d10v5", w=1.0, l=1.0, series=1):
    """One device, or `series` equal devices in series with shared gate.

    Ports: d, g, s, b. The block names the device by its instance.
    """
    model = model_of(dev)
    w = check_size("w", w, MIN_WIDTH, MAX_WIDTH)
    l = check_size("l", l, MIN_LENGTH, MAX_LENGTH)
    series = check_count("series", series)

    nodes = ["d"] + [f"n{index}" for index in range(1, series)] + ["s"]
    if series == 1:
        devices = [unit("XM", ["d", "g", "s", "b"], model, w, l)]
    else:
        devices = [unit(f"XM_{index + 1}", [nodes[index], "g", nodes[index + 1], "b"],
                        model, w, l) for index in range(series)]

    cell_name = f"mos_{dev[0]}_w{size_tag(w)}_l{size_tag(l)}" + (f"_s{series}" if series > 1 else "")
    ports = ["d", "g", "s", "b"]
    from slicebias.prim.pair_layout import draw_mos
    layout, top, marks = draw_mos(cell_name, dev, w, l, series)
    return Cell(cell_name, ports, subckt(cell_name, ports, devices), layout, top, marks)
