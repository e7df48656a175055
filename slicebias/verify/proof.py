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

import numpy as np

from slicebias.hand import kit as hand_kit
from slicebias.hand import ptat as hand_ptat
from slicebias.netlist.compare import NetlistError, statements
from slicebias.netlist.compare import number as spice_number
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
class Card:
    number: int
    name:   str
    nodes:  tuple
    model:  str
    params: tuple
    ohms:   float


@dataclass(frozen=True)
class Network:
    top:      str
    emitters: tuple
    strips:   tuple
    wires:    tuple


def net_of(node):
    """Schematic net of an extracted node: va__label7xt1 is a piece of va."""
    return node.split("__")[0]


def _statements(path):
    """(statement number, words) of each card of the first subcircuit."""
    try:
        lines = statements(path.read_text())
    except NetlistError as error:
        raise ValueError(f"{path}: {error}") from None
    cards, inside = [], False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise ValueError(f"{path} statement {number}: nested .subckt")
            inside = True
        elif head == ".ends":
            if not inside:
                raise ValueError(f"{path} statement {number}: .ends without .subckt")
            return cards
        elif inside:
            cards.append((number, words))
    if inside:
        raise ValueError(f"{path}: .subckt without .ends")
    raise ValueError(f"{path}: no .subckt in the netlist")


def read_cards(path):
    """Wires (R) and instances (X) of an extracted netlist; C cards are
    dropped, and any other card is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no extracted netlist")
    cards = []
    for number, words in _statements(path):
        kind = words[0][0].upper()
        if kind == "C":
            continue
        if kind == "R":
            if len(words) != 4:
                raise ValueError(f"{path} statement {number}: resistor card needs two nodes and a value")
            try:
                ohms = spice_number(words[3])
            except NetlistError:
                raise ValueError(f"{path} statement {number}: resistor value {words[3]!r} is not a number") from None
            if not (math.isfinite(ohms) and ohms > 0.0):
                raise ValueError(f"{path} statement {number}: resistor value {words[3]!r} must be positive")
            cards.append(Card(number, words[0], (words[1], words[2]), "", (), ohms))
        elif kind == "X":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise ValueError(f"{path} statement {number}: instance card without nodes or a model")
            params = tuple(word for word in words[1:] if "=" in word)
            cards.append(Card(number, words[0], tuple(positional[:-1]), positional[-1], params, 0.0))
        else:
            raise ValueError(f"{path} statement {number}: card {words[0]!r} is not read")
    return cards


def _groups(wires):
    """Nodes joined by wires: {node: representative}."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for wire in wires:
        parent[find(wire.nodes[0])] = find(wire.nodes[1])
    return find


def read_network(path, top_net=TOP_NET, emitter_net=EMITTER_NET,
                 strips=STRIPS, emitters=EMITTERS, cards=None):
    """The strips and wires of R1 from its top node in `top_net` down to the
    emitters of Q0 in `emitter_net`, read from an extracted netlist."""
    cards = read_cards(path) if cards is None else cards

    edges, units, others = {}, [], {}
    for card in cards:
        if not card.model:
            element = card
        elif PNP_MODEL.match(card.model):
            if len(card.nodes) != 3:
                raise ValueError(f"{path} statement {card.number}: PNP card needs three nodes")
            if net_of(card.nodes[2]) == emitter_net:
                units.append(card.nodes[2])
            for node in card.nodes[:2]:
                others.setdefault(node, card.name)
            continue
        elif STRIP_MODEL.match(card.model):
            if len(card.nodes) != 3:
                raise ValueError(f"{path} statement {card.number}: res_high_po card needs three nodes")
            if any(param.split("=")[0].lower() not in ("l", "w") for param in card.params):
                raise ValueError(f"{path} statement {card.number}: res_high_po card with "
                                 f"{' '.join(card.params)}; only l and w are read")
            if net_of(card.nodes[0]) == net_of(card.nodes[1]):
                continue
            element = Card(card.number, card.name, card.nodes[:2], card.model, card.params, 0.0)
        else:
            for node in card.nodes:
                others.setdefault(node, card.name)
            continue
        for node in element.nodes:
            edges.setdefault(node, []).append(element)

    if len(units) != emitters:
        raise ValueError(f"{path}: {len(units)} PNP emitters on net {emitter_net}, "
                         f"expected {emitters}")

    # walk from the emitters up to the first node of the top net
    reached, elements, tops = set(units), {}, set()
    queue = sorted(reached)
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
    if len(tops) != 1:
        raise ValueError(f"{path}: R1 meets net {top_net} at {len(tops)} nodes, expected 1")
    top = next(iter(tops))

    # nothing else may touch R1 between its top and the emitters
    for node in sorted(reached - tops - set(units)):
        if node in others:
            raise ValueError(f"{path}: {others[node]} touches R1 at {node}")

    # the strips must form one chain from the top to the emitters
    found = [element for element in elements.values() if element.model]
    wires = [element for element in elements.values() if not element.model]
    if len(found) != strips:
        raise ValueError(f"{path}: {len(found)} res_high_po strips between {top_net} and "
                         f"{emitter_net}, expected {strips}")
    group = _groups(wires)
    ends = {group(node) for node in units}
    degree = {}
    for strip in found:
        for node in strip.nodes:
            degree[group(node)] = degree.get(group(node), 0) + 1
    inner = [count for key, count in degree.items() if key not in ends and key != group(top)]
    if degree.get(group(top)) != 1 or sum(degree.get(key, 0) for key in ends) != 1 \
            or any(count != 2 for count in inner) or len(inner) != strips - 1:
        raise ValueError(f"{path}: the {strips} strips of R1 are not one series chain")
    return Network(top, tuple(sorted(set(units))), tuple(found), tuple(wires))


def sense_wiring(path, net, sink, cards=None):
    """Resistance (ohm) of `net`'s wiring from its mirror drain to the mean
    of the amplifier's gates on it, with the current leaving at `sink`."""
    cards = read_cards(path) if cards is None else cards
    wires = [card for card in cards if not card.model
             and net_of(card.nodes[0]) == net and net_of(card.nodes[1]) == net]
    feeds, gates = set(), []
    for card in cards:
        if not card.model or not any(net_of(node) == net for node in card.nodes):
            continue
        if "fet" in card.model:
            if len(card.nodes) != 4:
                raise ValueError(f"{path} statement {card.number}: MOS card needs four nodes")
            if net_of(card.nodes[1]) == net:
                gates.append(card.nodes[1])
            feeds.update(node for node in (card.nodes[0], card.nodes[2]) if net_of(node) == net)
        elif sink not in card.nodes:
            raise ValueError(f"{path} statement {card.number}: {card.name} on {net} is neither a "
                             f"MOS nor the sink {sink}")
    if len(feeds) != 1:
        raise ValueError(f"{path}: {len(feeds)} MOS drains on {net}, expected 1")
    if not gates:
        raise ValueError(f"{path}: no gate on {net}")
    feed = feeds.pop()

    # nodal solve with the sink grounded and 1 A into the feed
    nodes = sorted({node for wire in wires for node in wire.nodes} | {feed, sink, *gates})
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for wire in wires:
        a, b = (index[node] for node in wire.nodes)
        conductance = 1.0 / wire.ohms
        matrix[a, a] += conductance
        matrix[b, b] += conductance
        matrix[a, b] -= conductance
        matrix[b, a] -= conductance
    keep = [k for k, node in enumerate(nodes) if node != sink]
    drive = np.zeros(len(nodes))
    drive[index[feed]] = 1.0
    reduced = matrix[np.ix_(keep, keep)]
    if np.linalg.matrix_rank(reduced) < len(keep):
        raise ValueError(f"{path}: part of {net}'s wiring floats away from {sink}")
    volts = np.zeros(len(nodes))
    volts[keep] = np.linalg.solve(reduced, drive[keep])
    return float(np.mean([volts[index[gate]] for gate in gates]))


def read_wiring(path, cards=None):
    """(va, vb) wiring in ohms between each mirror drain and its gates."""
    cards = read_cards(path) if cards is None else cards
    network = read_network(path, cards=cards)
    emitters = [card.nodes[2] for card in cards if card.model and PNP_MODEL.match(card.model)
                and len(card.nodes) == 3 and net_of(card.nodes[2]) == "vb"]
    if len(emitters) != 1:
        raise ValueError(f"{path}: {len(emitters)} PNP emitters on vb, expected 1")
    return (sense_wiring(path, TOP_NET, network.top, cards),
            sense_wiring(path, "vb", emitters[0], cards))


def network_deck(network, header, temps=TEMPS, drive=DRIVE):
    """ngspice deck that drives R1 alone from its top node to the emitters
    over a temperature sweep and prints R1 at each point."""
    temps = check_temps(temps)
    lines = ["* R1 of the extracted ptat_ref alone", f'.include "{header}"', ""]
    lines += [f"{strip.name} {' '.join(strip.nodes)} 0 {strip.model} {' '.join(strip.params)}".rstrip()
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
# The hand current solves I (R1 + Rva - Rvb) = delta-VBE(T, I) of the kit
# PNP, which carries the emission coefficient, high injection, the base
# current's share and the series drops. Rva and Rvb are the wiring of va
# and vb from their mirror drains to the mean of the pair's gates, read
# from the same netlist. What the hand current leaves out sets the band:
#   T0 drains into iout at 1.0 V and T9 into va at Q1's emitter voltage;
#     gds/ID of the 4/8 PMOS near 5 uA is 0.0095 /V at -40 C and 0.0054 /V
#     at 125 C (kit device at the schematic's operating point, tt)
#   the amplifier's systematic offset (V(n1) - V(o1)) (gds13 + gds4) / gm4
#     is 0.21 mV at -40 C, tt, taken as 0.5 mV
# The slope's band takes the larger of these as a constant error, which
# scales the slope, plus what may vary over the sweep: the mirror term's
# change and the whole offset term.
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
    hand_kit.check_positive(name, value)
    return float(value)


def hand_current(r1, temp_c):
    """Loop current (A) that solves I R1 = delta-VBE(T, I) for a given R1."""
    r1 = _number("R1", r1)
    ideal = hand_ptat.delta_vbe_ideal_celsius(temp_c) / r1
    low, high = 0.5 * ideal, 2.0 * ideal
    if not (low * r1 < hand_ptat.delta_vbe(temp_c, low)
            and high * r1 > hand_ptat.delta_vbe(temp_c, high)):
        raise ValueError(f"no loop current for R1 of {r1:.4g} ohm at {temp_c} C")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if middle * r1 > hand_ptat.delta_vbe(temp_c, middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def band(temp_c, current):
    """(mirror, offset) terms of the band about the hand current, as fractions."""
    emitter = hand_kit.pnp_operating_point(current, temp_c).emitter_voltage
    mirror = MIRROR_GDS_PER_ID * abs(IOUT_VOLTS - emitter)
    offset = OFFSET_VOLTS / hand_ptat.delta_vbe_ideal_celsius(temp_c)
    return mirror, offset


def _slope(temps, values):
    mean_t = sum(temps) / len(temps)
    mean_v = sum(values) / len(values)
    spread = sum((temp - mean_t) ** 2 for temp in temps)
    return sum((temp - mean_t) * (value - mean_v) for temp, value in zip(temps, values)) / spread


def _largest_slope(temps):
    """Largest least-squares slope of values confined to a range of 1."""
    mean_t = sum(temps) / len(temps)
    return 0.5 * sum(abs(temp - mean_t) for temp in temps) / sum((temp - mean_t) ** 2 for temp in temps)


def check_sweep(temps):
    temps = check_temps(temps)
    first, last, step = SWEEP
    if temps[0] > first or temps[-1] < last or temps[1] - temps[0] > step:
        raise ValueError(f"the sweep must run from {first} C or below to {last} C or above in "
                         f"steps of at most {step} C, got {temps[0]} to {temps[-1]} in "
                         f"{temps[1] - temps[0]}")
    return temps


def compare(r1s, currents, wiring):
    """Simulated I_out against delta-VBE / R1 over temperature.

    r1s and currents are {temperature C: ohm} and {temperature C: A};
    wiring is (Rva, Rvb) in ohms.
    """
    if set(r1s) != set(currents):
        raise ValueError(f"R1 and I_out are given at different temperatures: "
                         f"{sorted(set(r1s) ^ set(currents))}")
    temps = check_sweep(sorted(r1s))
    if len(wiring) != 2:
        raise ValueError(f"wiring must be (Rva, Rvb), got {wiring!r}")
    r_va, r_vb = (_number(name, value) for name, value in zip(("Rva", "Rvb"), wiring))

    points, terms = [], []
    for temp in temps:
        r1 = _number(f"R1 at {temp} C", r1s[temp])
        simulated = _number(f"I_out at {temp} C", currents[temp])
        current = hand_current(r1 + r_va - r_vb, temp)
        mirror, offset = band(temp, current)
        terms.append((mirror, offset))
        points.append(Point(temp, r1, hand_ptat.delta_vbe_ideal_celsius(temp) / r1, current,
                            simulated, mirror + offset))

    slope_predicted = _slope(temps, [point.predicted for point in points])
    slope_hand = _slope(temps, [point.hand for point in points])
    slope_simulated = _slope(temps, [point.simulated for point in points])
    mirrors = [mirror for mirror, _ in terms]
    varying = max(mirrors) - min(mirrors) + max(offset for _, offset in terms)
    width = (max(point.width for point in points)
             + varying * _largest_slope(temps) * max(point.hand for point in points) / abs(slope_hand))
    return Proof(tuple(points), slope_simulated / slope_predicted, slope_hand / slope_predicted, width)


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
    return {temp: one_figure(text, bench, figure_name(stem, temp), corner) for temp in temps}


def one_figure(text, bench, name, corner):
    """The one value of figure `name` that `bench` printed at `corner`."""
    try:
        found = figures.parse_run(text, bench, name)
    except figures.FigureError as error:
        raise ValueError(str(error)) from None
    values = [value for key, values in found.items() if key[0] == corner for value in values]
    if len(values) != 1:
        raise ValueError(f"{bench} at {corner}: expected one {name}, found {len(values)}")
    return values[0]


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
    """({temperature: R1}, {temperature: I_out}, (Rva, Rvb)) of the extracted block."""
    corner = CORNERS[res]
    text = simulate("r1", corner, config, out, root)
    r1s = read_figures(text, "r1", "r1", corner)
    wiring = tuple(one_figure(text, "r1", name, corner) for name in ("va_wiring", "vb_wiring"))
    currents = read_figures(simulate("iout", corner, config, out, root), "iout", "i_out", corner)
    return r1s, currents, wiring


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
    cards = read_cards(netlist)
    network = read_network(netlist, cards=cards)
    r_va, r_vb = read_wiring(netlist, cards)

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
    print(f"va_wiring = {r_va!r}")
    print(f"vb_wiring = {r_vb!r}")


def run_report(args):
    status = 0
    for res in args.res:
        r1s, currents, wiring = measure(res, args.config, args.out)
        proof = compare(r1s, currents, wiring)
        worst = proof.worst
        print(f"### {CORNERS[res]}\n")
        print(f"va wiring {wiring[0]:.1f} ohm, vb wiring {wiring[1]:.1f} ohm\n")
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
