# ==========================================================================
# proof.py  delta-VBE over extracted R1 against I_out
# ==========================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from slicebias.analysis import hand
from slicebias.verify import figures

# ---------------------------------------------------------------------------
# Sweep and nets
# ---------------------------------------------------------------------------
TEMPS        = tuple(range(-40, 126, 15))     # C, -40 to 125
TOP_NET      = "va"
EMITTER_NET  = "ve0"
STRIPS       = 8
EMITTERS     = 8
STRIP_MODEL  = re.compile(r"sky130_fd_pr__res_high_po(_\w+)?$")
PNP_MODEL    = re.compile(r"sky130_fd_pr__pnp_05v5\w*$")
DRIVE        = 0.05                           # V across R1 in its own deck
NGSPICE_TIME = 300                            # s
SIGNOFF_TIME = 900                            # s


def figure_name(stem, temp_c):
    """Printed name of a figure at one temperature, such as r1_m40 or i_out_125."""
    if isinstance(temp_c, bool) or not isinstance(temp_c, int):
        raise TypeError(f"temperature must be a whole number of degrees, got {temp_c!r}")
    return f"{stem}_{'m' if temp_c < 0 else ''}{abs(temp_c)}"


# ===========================================================================
# R1 from the extracted netlist
# ===========================================================================

@dataclass(frozen=True)
class Strip:
    name:  str
    nodes: tuple
    model: str
    params: str


@dataclass(frozen=True)
class Wire:
    name:  str
    nodes: tuple
    ohms:  float


@dataclass(frozen=True)
class Network:
    top:       str
    emitters:  tuple
    strips:    tuple
    wires:     tuple


def net_of(node):
    """Schematic net of an extracted node: va__label7xt1 is a piece of va."""
    return node.split("__")[0]


def _cards(text, path):
    """(line number, words) of each card of the first subcircuit, with
    continuation lines joined."""
    cards, inside = [], False
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise ValueError(f"{path} line {number}: nested .subckt")
            inside = True
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise ValueError(f"{path} line {number}: .ends without .subckt")
            return cards
        if not inside:
            continue
        if stripped.startswith("+"):
            if not cards:
                raise ValueError(f"{path} line {number}: continuation without a card")
            cards[-1][1].extend(stripped[1:].split())
            continue
        cards.append((number, stripped.split()))
    if inside:
        raise ValueError(f"{path}: .subckt without .ends")
    raise ValueError(f"{path}: no .subckt in the netlist")


def read_network(path, top_net=TOP_NET, emitter_net=EMITTER_NET,
                 strips=STRIPS, emitters=EMITTERS):
    """The strips and wires of R1 from its top node in `top_net` down to the
    emitters of Q0 in `emitter_net`, read from an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no extracted netlist")
    cards = _cards(path.read_text(), path)

    edges, pnp_emitters = {}, []
    for number, words in cards:
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise ValueError(f"{path} line {number}: resistor card needs two nodes and a value")
            try:
                ohms = float(words[3])
            except ValueError:
                raise ValueError(f"{path} line {number}: resistor value {words[3]!r} is not a number") from None
            if not (math.isfinite(ohms) and ohms > 0.0):
                raise ValueError(f"{path} line {number}: resistor value {words[3]!r} must be positive")
            element = Wire(words[0], (words[1], words[2]), ohms)
        elif kind == "X":
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise ValueError(f"{path} line {number}: instance card without a model")
            model = positional[-1]
            nodes = positional[:-1]
            if PNP_MODEL.match(model):
                if len(nodes) != 3:
                    raise ValueError(f"{path} line {number}: PNP card needs three nodes")
                if net_of(nodes[2]) == emitter_net:
                    pnp_emitters.append(nodes[2])
                continue
            if not STRIP_MODEL.match(model):
                continue
            if len(nodes) != 3:
                raise ValueError(f"{path} line {number}: res_high_po card needs three nodes")
            params = " ".join(word for word in words[1:] if "=" in word)
            element = Strip(words[0], (nodes[0], nodes[1]), model, params)
            if net_of(nodes[0]) == net_of(nodes[1]):
                continue
        elif kind in "CDM":
            continue
        else:
            raise ValueError(f"{path} line {number}: card {words[0]!r} is not read")
        for node in element.nodes:
            edges.setdefault(node, []).append(element)

    if not pnp_emitters:
        raise ValueError(f"{path}: no PNP emitter on net {emitter_net}")
    if len(set(pnp_emitters)) != emitters:
        raise ValueError(f"{path}: {len(set(pnp_emitters))} PNP emitters on net {emitter_net}, "
                         f"expected {emitters}")

    # walk from the emitters up to the first node of the top net
    reached, elements, tops = set(pnp_emitters), {}, set()
    queue = list(pnp_emitters)
    while queue:
        node = queue.pop()
        for element in edges.get(node, []):
            elements[element.name] = element
            for other in element.nodes:
                if other in reached:
                    continue
                reached.add(other)
                net = net_of(other)
                if net == top_net:
                    tops.add(other)
                elif net != emitter_net and not net.startswith("net_"):
                    raise ValueError(f"{path}: R1 reaches net {net} at {other}")
                else:
                    queue.append(other)

    found = [element for element in elements.values() if isinstance(element, Strip)]
    if len(tops) != 1:
        raise ValueError(f"{path}: R1 meets net {top_net} at {len(tops)} nodes, expected 1")
    if len(found) != strips:
        raise ValueError(f"{path}: {len(found)} res_high_po strips between {top_net} and "
                         f"{emitter_net}, expected {strips}")
    wires = [element for element in elements.values() if isinstance(element, Wire)]
    return Network(tops.pop(), tuple(sorted(set(pnp_emitters))), tuple(found), tuple(wires))


def network_deck(network, header, temps=TEMPS, drive=DRIVE):
    """ngspice deck that drives R1 alone from its top node to the emitters
    over a temperature sweep and prints R1 at each point."""
    temps = check_temps(temps)
    lines = ["* R1 of the extracted ptat_ref alone", f'.include "{header}"', ""]
    lines += [f"{strip.name} {' '.join(strip.nodes)} 0 {strip.model} {strip.params}".rstrip()
              for strip in network.strips]
    lines += [f"{wire.name} {' '.join(wire.nodes)} {wire.ohms!r}" for wire in network.wires]
    lines += [f"Ve{k} {node} 0 0" for k, node in enumerate(network.emitters)]
    lines += [f"Vtop {network.top} 0 {drive!r}", ""]

    step = temps[1] - temps[0]
    lines += [".control", f"dc temp {temps[0]} {temps[-1]} {step}",
              f"let r1 = -{drive!r} / i(Vtop)"]
    for k, temp in enumerate(temps):
        name = figure_name("r1", temp)
        lines += [f"let {name} = r1[{k}]", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_temps(temps):
    temps = tuple(temps)
    if len(temps) < 2:
        raise ValueError(f"at least two temperatures are needed, got {len(temps)}")
    steps = {later - earlier for earlier, later in zip(temps, temps[1:])}
    if len(steps) != 1 or not steps.pop() > 0:
        raise ValueError(f"temperatures must rise in equal steps, got {temps}")
    return temps




# ===========================================================================
# Band of the hand analysis
# ===========================================================================
# The hand current solves I R1 = delta-VBE(T, I) of the kit PNP, which
# carries the emission coefficient, high injection, the base current's
# share and the series drops. What it leaves out sets the band:
#   T0 drains into iout at 1.0 V and T9 into va at Q1's emitter voltage;
#     gds/ID of the 4/8 PMOS near 5 uA is 0.0095 /V at -40 C and 0.0054 /V
#     at 125 C (kit device at the schematic's operating point, tt)
#   the amplifier's systematic offset (V(n1) - V(o1)) (gds13 + gds4) / gm4
#     is 0.21 mV at -40 C, tt, taken as 0.5 mV
#   vb's wiring from T10 to Q1 is not in the R1 deck; it is taken as large
#     as R1's own wiring, the extracted R1 less its strips by hand
MIRROR_GDS_PER_ID = 0.0095    # /V
IOUT_VOLTS        = 1.0       # V
OFFSET_VOLTS      = 0.5e-3    # V
MODEL_BAND        = 0.02

CORNERS = {"nom": "tt", "high": "tt_rhigh", "low": "tt_rlow"}
SWEEP   = (-40, 125, 15)      # C: first, last, largest step


@dataclass(frozen=True)
class Point:
    temp:      int
    r1:        float
    predicted: float
    hand:      float
    simulated: float
    width:     float

    @property
    def ratio(self):
        return self.simulated / self.predicted

    @property
    def centre(self):
        return self.hand / self.predicted

    @property
    def error(self):
        return self.simulated / self.hand - 1.0

    @property
    def passed(self):
        return abs(self.error) <= self.width


@dataclass(frozen=True)
class Proof:
    points:       tuple
    slope_ratio:  float
    slope_centre: float
    slope_width:  float

    @property
    def slope_error(self):
        return self.slope_ratio / self.slope_centre - 1.0

    @property
    def slope_passed(self):
        return abs(self.slope_error) <= self.slope_width

    @property
    def worst(self):
        return max(self.points, key=lambda point: abs(point.error) / point.width)

    @property
    def passed(self):
        return self.slope_passed and all(point.passed for point in self.points)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TypeError(f"{name} must be a finite number, got {value!r}")
    if not value > 0.0:
        raise ValueError(f"{name} must be positive, got {value}")
    return float(value)


def hand_current(r1, temp_c):
    """Loop current (A) that solves I R1 = delta-VBE(T, I) for a given R1."""
    r1 = _number("R1", r1)
    ideal = hand.delta_vbe_ideal_celsius(temp_c) / r1
    low, high = 0.5 * ideal, 2.0 * ideal
    if not (low * r1 < hand.delta_vbe(temp_c, low) and high * r1 > hand.delta_vbe(temp_c, high)):
        raise ValueError(f"no loop current for R1 of {r1:.4g} ohm at {temp_c} C")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if middle * r1 > hand.delta_vbe(temp_c, middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def band(temp_c, current, r1, strips_r1):
    """Half-width of the band about the hand current, as a fraction."""
    emitter = hand.pnp_operating_point(current, temp_c).emitter_voltage
    mirror = MIRROR_GDS_PER_ID * abs(IOUT_VOLTS - emitter)
    offset = OFFSET_VOLTS / hand.delta_vbe_ideal_celsius(temp_c)
    wiring = max(r1 / strips_r1 - 1.0, 0.0)
    return mirror + offset + wiring


def _slope(temps, values):
    mean_t = sum(temps) / len(temps)
    mean_v = sum(values) / len(values)
    spread = sum((temp - mean_t) ** 2 for temp in temps)
    return sum((temp - mean_t) * (value - mean_v) for temp, value in zip(temps, values)) / spread


def check_sweep(temps):
    temps = check_temps(temps)
    first, last, step = SWEEP
    if temps[0] > first or temps[-1] < last or temps[1] - temps[0] > step:
        raise ValueError(f"the sweep must run from {first} C or below to {last} C or above in "
                         f"steps of at most {step} C, got {temps[0]} to {temps[-1]} in "
                         f"{temps[1] - temps[0]}")
    return temps


def compare(r1s, currents, res="nom", width=1.41, length=5.49, strips=STRIPS):
    """Simulated I_out against delta-VBE / R1 over temperature.

    r1s and currents are {temperature C: ohm} and {temperature C: A}.
    """
    if res not in CORNERS:
        raise ValueError(f"res must be one of {', '.join(CORNERS)}, got {res!r}")
    if set(r1s) != set(currents):
        raise ValueError(f"R1 and I_out are given at different temperatures: "
                         f"{sorted(set(r1s) ^ set(currents))}")
    temps = check_sweep(sorted(r1s))

    points = []
    for temp in temps:
        r1 = _number(f"R1 at {temp} C", r1s[temp])
        simulated = _number(f"I_out at {temp} C", currents[temp])
        current = hand_current(r1, temp)
        strips_r1 = hand.r1_resistance(width, length, temp, strips, corner=("tt", res))
        points.append(Point(temp, r1, hand.delta_vbe_ideal_celsius(temp) / r1, current,
                            simulated, band(temp, current, r1, strips_r1)))

    slope_predicted = _slope(temps, [point.predicted for point in points])
    slope_hand = _slope(temps, [point.hand for point in points])
    slope_simulated = _slope(temps, [point.simulated for point in points])
    mean_t = sum(temps) / len(temps)
    spread = sum((temp - mean_t) ** 2 for temp in temps)
    shift = sum(abs(point.temp - mean_t) * point.width * point.hand for point in points) / spread
    return Proof(tuple(points), slope_simulated / slope_predicted, slope_hand / slope_predicted,
                 shift / abs(slope_hand))


def compare_model(block, model, limit=MODEL_BAND):
    """(worst temperature, worst |model / block - 1|, passed) over the sweep."""
    if set(block) != set(model):
        raise ValueError(f"block and model are given at different temperatures: "
                         f"{sorted(set(block) ^ set(model))}")
    temps = check_sweep(sorted(block))
    errors = {temp: _number(f"model at {temp} C", model[temp])
              / _number(f"block at {temp} C", block[temp]) - 1.0 for temp in temps}
    worst = max(temps, key=lambda temp: abs(errors[temp]))
    return worst, errors[worst], abs(errors[worst]) <= limit


# ===========================================================================
# Runs
# ===========================================================================

def read_figures(text, bench, stem, corner, temps=TEMPS):
    """{temperature: value} of the figures stem_T that `bench` printed at
    `corner` in the output of signoff sim."""
    values = {}
    for temp in temps:
        name = figure_name(stem, temp)
        try:
            found = figures.parse_run(text, bench, name)
        except figures.FigureError as error:
            raise ValueError(str(error)) from None
        keys = [key for key in found if key[0] == corner]
        if len(keys) != 1 or len(found[keys[0]]) != 1:
            raise ValueError(f"{bench} at {corner}: expected one {name}, found "
                             f"{sum(len(found[key]) for key in keys)}")
        values[temp] = found[keys[0]][0]
    return values


def simulate(bench, corner, config="signoff/proof.toml", out="build", root="."):
    """Output of signoff sim for one bench at one corner."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "-D", f"out={out}",
               "--out", f"{out}/proof/{bench}"]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True,
                              timeout=SIGNOFF_TIME)
    except (OSError, subprocess.SubprocessError) as error:
        raise ValueError(f"{' '.join(command)}: {error}") from None
    if done.returncode != 0:
        raise ValueError(f"{' '.join(command)} exited with {done.returncode}:\n"
                         f"{(done.stdout + done.stderr)[-2000:]}")
    return done.stdout


def measure(res, config="signoff/proof.toml", out="build", root="."):
    """({temperature: R1}, {temperature: I_out}) of the extracted block."""
    corner = CORNERS[res]
    r1s = read_figures(simulate("r1", corner, config, out, root), "r1", "r1", corner)
    currents = read_figures(simulate("iout", corner, config, out, root), "iout", "i_out", corner)
    return r1s, currents


def table(proof):
    lines = ["| Temperature | R1 | delta-VBE / R1 | Hand | Simulated | Ratio | Band |",
             "|---|---|---|---|---|---|---|"]
    for point in proof.points:
        lines.append(f"| {point.temp} C | {point.r1 / 1e3:.3f} kOhm | {point.predicted * 1e6:.3f} uA "
                     f"| {point.hand * 1e6:.3f} uA | {point.simulated * 1e6:.3f} uA "
                     f"| {point.ratio:.4f} | {point.centre * (1 - point.width):.4f} to "
                     f"{point.centre * (1 + point.width):.4f} |")
    return "\n".join(lines)


# ===========================================================================
# Command line
# ===========================================================================

_PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


def printed(text, stem, temps=TEMPS):
    """{temperature: value} of the lines 'stem_T = value' that ngspice printed."""
    found = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if match:
            found.setdefault(match[1], []).append(match[2])
    values = {}
    for temp in temps:
        name = figure_name(stem, temp)
        if len(found.get(name, [])) != 1:
            raise ValueError(f"ngspice printed {name} {len(found.get(name, []))} times, expected once")
        try:
            value = float(found[name][0])
        except ValueError:
            raise ValueError(f"{name} = {found[name][0]!r} is not a number") from None
        values[temp] = _number(name, value)
    return values


def run_r1(args):
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", "."))
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if not netlist or not header:
        raise ValueError("give --netlist and --header, or run under signoff")
    if not Path(header).is_file():
        raise ValueError(f"{header}: no model header")
    network = read_network(netlist)

    deck = folder / "r1.sp"
    deck.write_text(network_deck(network, Path(header).resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=NGSPICE_TIME)
    except (OSError, subprocess.SubprocessError) as error:
        raise ValueError(f"ngspice on {deck}: {error}") from None
    (folder / "r1.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ValueError(f"ngspice exited {done.returncode} on {deck}")
    for temp, value in printed(done.stdout, "r1").items():
        print(f"{figure_name('r1', temp)} = {value!r}")


def run_report(args):
    status = 0
    for res in args.res:
        r1s, currents = measure(res, args.config, args.out)
        proof = compare(r1s, currents, res)
        worst = proof.worst
        print(f"### {CORNERS[res]}\n")
        print(table(proof))
        print(f"\nworst {worst.temp} C: {worst.error:+.2%} against +/-{worst.width:.2%}; "
              f"slope {proof.slope_ratio:.4f} against {proof.slope_centre:.4f} "
              f"+/-{proof.slope_width:.2%}: {'pass' if proof.passed else 'FAIL'}\n")
        status = status or (0 if proof.passed else 1)
    return status


def run_model(args):
    status = 0
    for res in args.res:
        corner = CORNERS[res]
        text = simulate("model", corner, args.config, args.out)
        block = read_figures(text, "model", "i_block", corner)
        model = read_figures(text, "model", "i_model", corner)
        worst, error, passed = compare_model(block, model)
        print(f"### {corner}\n")
        print("| Temperature | Block | Model | Model / block - 1 |\n|---|---|---|---|")
        for temp in block:
            print(f"| {temp} C | {block[temp] * 1e6:.4f} uA | {model[temp] * 1e6:.4f} uA "
                  f"| {model[temp] / block[temp] - 1:+.2%} |")
        print(f"\nworst {worst} C: {error:+.2%} against +/-{MODEL_BAND:.0%}: "
              f"{'pass' if passed else 'FAIL'}\n")
        status = status or (0 if passed else 1)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.verify.proof",
                                     description="delta-VBE over extracted R1 against I_out")
    commands = parser.add_subparsers(dest="command", required=True)

    r1 = commands.add_parser("r1", help="R1 of an extracted netlist over temperature")
    r1.add_argument("--netlist", help="extracted netlist (default $SIGNOFF_NETLIST)")
    r1.add_argument("--header", help="model header (default $SIGNOFF_HEADER)")
    r1.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    r1.set_defaults(run=run_r1)

    report = commands.add_parser("report", help="the proof at the resistor corners")
    report.add_argument("--config", default="signoff/proof.toml")
    report.add_argument("--out", default="build", help="build folder of the layout")
    report.add_argument("--res", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    report.set_defaults(run=run_report)

    model = commands.add_parser("model", help="the Verilog-A model beside the extracted block")
    model.add_argument("--config", default="signoff/model.toml")
    model.add_argument("--out", default="build", help="build folder of the layout and model")
    model.add_argument("--res", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    model.set_defaults(run=run_model)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (TypeError, ValueError) as error:
        print(f"proof: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
