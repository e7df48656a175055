# ==========================================================================
# datasheet.py  block datasheet written from its sign-off run
# ==========================================================================

import argparse
import csv
import hashlib
import importlib
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from slicebias.config import read_config
from slicebias.netlist.compare import NetlistError, parse

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VERDICTS      = ("PASS", "OPEN")
PLACES        = ("run", "ports", "sizes", "measured", "stretch", "definitions", "plots")
PLACE         = re.compile(r"\{\{(\w+)\}\}")
NOMINAL       = "tt temp=27 vdd=3.0"
AGREE         = 2e-4     # signoff's table prints five significant digits

# plot data against the run's own figures
TEMP_AGREE    = 2e-3     # linear between the 25 C and 30 C points of the sweep
NOISE_AGREE   = 1e-3
SETTLE_AGREE  = 5e-3

# Dummy units of the primitives go by these stems alone, since a device of
# a block may end in D too (cp_core's diode MD).
DUMMIES       = ("D", "QD", "RD")


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sheet:
    """What a block's datasheet is written from, beside its run."""
    stem:    str
    netlist: str
    lef:     bool
    plots:   tuple
    hand:    str | None = None


# cp_core has no layout yet, so its rows run on the schematic and its
# datasheet is named for that
SHEETS = {
    "ptat_ref": Sheet("ptat_ref", "layout", True, ("temp", "startup", "noise")),
    "cp_core":  Sheet("cp_core_schematic", "schematic", False, ("noise",), "slicebias.hand.cp"),
}
NETLISTS = {"layout": "the extracted layout", "schematic": "the schematic"}


def sheet_of(cell):
    if cell not in SHEETS:
        raise DatasheetError(f"no datasheet is described for {cell}; "
                             f"known cells are {', '.join(SHEETS)}")
    return SHEETS[cell]


def places(sheet):
    """The places that a block's template must use, each exactly as filled."""
    return PLACES + (("hand",) if sheet.hand else ())


@dataclass(frozen=True)
class Row:
    name:    str
    about:   str
    unit:    str
    minimum: float | None
    maximum: float | None
    stretch: bool


@dataclass(frozen=True)
class Point:
    row:   str
    where: str
    value: float
    unit:  str


@dataclass(frozen=True)
class Summary:
    row:      Row
    worst:    Point | None
    least:    float | None
    greatest: float | None
    count:    int
    outside:  int

    @property
    def status(self):
        if self.count == 0:
            return "not measured"
        if self.row.minimum is None and self.row.maximum is None:
            return "measured"
        return "met" if self.outside == 0 else "missed"


# ---------------------------------------------------------------------------
# Reading the run
# ---------------------------------------------------------------------------

def read_rows(config):
    """Rows of the specification and the project, in the configuration's order."""
    try:
        data = read_config(config)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"configuration {config}: {error}") from error
    rows = []
    for spec in data.get("spec", []):
        for key in ("name", "about"):
            if key not in spec:
                raise DatasheetError(f"{config}: a row has no {key}: {spec}")
        rows.append(Row(spec["name"], spec["about"], spec.get("unit", ""), spec.get("min"),
                        spec.get("max"), bool(spec.get("stretch", False))))
    if not rows:
        raise DatasheetError(f"{config}: no rows of the specification")
    return rows


def read_values(path, netlist="layout"):
    """Every point of the run's values.csv; all must come from the `netlist` named."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"values of the run not found: {path}")
    with path.open(newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    points = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(record)} fields, not 5")
        row, where, value, unit, kind = record
        try:
            figure = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {value!r} is not a number") from None
        if not math.isfinite(figure) or not row or not where:
            raise DatasheetError(f"{path} line {number}: unreadable record {record}")
        if kind != netlist:
            raise DatasheetError(f"{path} line {number}: {row} was run on the {kind}, "
                                 f"not on {NETLISTS.get(netlist, netlist)}")
        points.append(Point(row, where, figure, unit))
    if not points:
        raise DatasheetError(f"{path}: no values")
    return points


def read_table(path):
    """signoff's own table of the rows, keyed by each row's text."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"table of the run not found: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    cells = [_cells(line, path) for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) - set("-"):
        raise DatasheetError(f"{path}: not a table headed {' | '.join(TABLE_HEADER)}")
    table = {}
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(row)} cells, not 8")
        table[row[0]] = dict(zip(TABLE_HEADER, row))
    return table


def _cells(line, path):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{path}: not a table line: {line}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_report(path, root, verdicts=VERDICTS):
    """The run's verdict, after its inputs are found unchanged under `root`."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"report of the run not found: {path}")
    try:
        report = json.loads(path.read_text())
        verdict, inputs = report["verdict"], report["inputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable report ({error})") from error
    if verdict not in verdicts:
        raise DatasheetError(f"{path}: the run ended in SIGNOFF {verdict}")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{path}: the report lists no inputs")
    for name, digest in sorted(inputs.items()):
        file = Path(root) / name
        if not file.is_file():
            raise DatasheetError(f"input {name} of the run is missing")
        if hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"input {name} has changed since the run")
    return verdict


# ---------------------------------------------------------------------------
# Worst points
# ---------------------------------------------------------------------------

def margin(value, minimum, maximum):
    """Distance inside the nearer bound; negative outside."""
    distances = []
    if minimum is not None:
        distances.append(value - minimum)
    if maximum is not None:
        distances.append(maximum - value)
    if not distances:
        raise DatasheetError("a row with no bound has no worst point")
    return min(distances)


def worst(points, minimum, maximum):
    """The point of least margin; the first of equal ones."""
    if not points:
        raise DatasheetError("no points to pick a worst from")
    return min(points, key=lambda point: margin(point.value, minimum, maximum))


def summarise(rows, points, table):
    """A summary of every row, each held against signoff's table."""
    summaries = []
    for row in rows:
        own = [point for point in points if point.row == row.name]
        if row.about not in table:
            raise DatasheetError(f"row {row.name} is missing from the run's table")
        line = table[row.about]
        if not own:
            if not _unmeasured(line):
                raise DatasheetError(f"row {row.name} is missing from the run's values")
            summaries.append(Summary(row, None, None, None, 0, 0))
            continue
        values = [point.value for point in own]
        if row.minimum is None and row.maximum is None:
            named = [point for point in own if point.where == line["Where"]]
            if len(named) != 1:
                raise DatasheetError(f"row {row.name}: no single point at {line['Where']!r}")
            pick, outside = named[0], 0
        else:
            pick = worst(own, row.minimum, row.maximum)
            outside = sum(margin(value, row.minimum, row.maximum) < 0 for value in values)
        summary = Summary(row, pick, min(values), max(values), len(own), outside)
        _hold(summary, line)
        summaries.append(summary)
    return summaries


def _unmeasured(line):
    """A row that the run's table gives no figure, as for the area of a block
    with no layout."""
    empty = all(not line[column] for column in ("Worst", "Where", "Least", "Greatest"))
    return empty and line["Status"].startswith("not measured")


def _hold(summary, line):
    name = summary.row.name
    for column, value in (("Worst", summary.worst.value), ("Least", summary.least),
                          ("Greatest", summary.greatest)):
        try:
            printed = float(line[column])
        except ValueError:
            raise DatasheetError(f"row {name}: table's {column} {line[column]!r} "
                                 "is not a number") from None
        if not math.isclose(value, printed, rel_tol=AGREE, abs_tol=1e-12):
            raise DatasheetError(f"row {name}: {column} {value:g} against {printed:g} "
                                 "in the run's table")
    if line["Where"] != summary.worst.where:
        raise DatasheetError(f"row {name}: worst at {summary.worst.where!r} against "
                             f"{line['Where']!r} in the run's table")
    if not line["Status"].startswith(summary.status):
        raise DatasheetError(f"row {name}: {summary.status} against {line['Status']!r} "
                             "in the run's table")


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def number(value):
    if value != 0 and (abs(value) >= 1e5 or abs(value) < 1e-3):
        return f"{value:.4g}"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def quantity(value, unit):
    if unit == "%":
        return f"{number(value)}%"
    return f"{number(value)} {unit}".strip()


def place(where):
    """'ss temp=125 vdd=3.0' as 'ss, 125 C, 3.0 V'; other text unchanged."""
    tokens = where.split()
    if not tokens or "," in where or "=" in tokens[0]:
        return where
    parts = [tokens[0]]
    for token in tokens[1:]:
        key, _, value = token.partition("=")
        if not value:
            return where
        parts.append({"temp": f"{value} C", "vdd": f"{value} V"}.get(key, token))
    return ", ".join(parts)


def limit(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{quantity(row.minimum, row.unit)} to {quantity(row.maximum, row.unit)}"
    if row.maximum is not None:
        return f"at most {quantity(row.maximum, row.unit)}"
    if row.minimum is not None:
        return f"at least {quantity(row.minimum, row.unit)}"
    return "none, measured"


def measured_table(summaries):
    lines = ["| Row | Limit | Worst | Where | Range over the points | Points | Status |",
             "|---|---|---|---|---|---|---|"]
    for summary in summaries:
        row = summary.row
        if not summary.count:
            lines.append(f"| {row.name} | {limit(row)} | none |  | no points | 0 | not measured |")
            continue
        spread = (f"{quantity(summary.least, row.unit)} to "
                  f"{quantity(summary.greatest, row.unit)}" if summary.count > 1 else "one point")
        status = summary.status
        if summary.outside:
            status += f", {summary.outside} outside"
        lines.append(f"| {row.name} | {limit(row)} | {quantity(summary.worst.value, row.unit)} "
                     f"| {place(summary.worst.where)} | {spread} | {summary.count} | {status} |")
    return "\n".join(lines)


def definitions_table(rows):
    lines = ["| Row | Kind | Definition |", "|---|---|---|"]
    for row in rows:
        kind = "stretch" if row.stretch else "binding"
        lines.append(f"| {row.name} | {kind} | {row.about} |")
    return "\n".join(lines)


def port_table(ports, directions, notes, lef=None):
    """Ports in the subcircuit's order, with the metal of each pin in the LEF if
    there is one."""
    checks = [("direction", directions), ("description", notes)]
    if lef is None:
        lines = ["| Port | Direction | Description |", "|---|---|---|"]
    else:
        layers = lef_layers(lef)
        checks.append(("LEF pin", layers))
        lines = ["| Port | Direction | Pin | Description |", "|---|---|---|---|"]
    for port in ports:
        for what, table in checks:
            if port not in table:
                raise DatasheetError(f"port {port} has no {what}")
        pin = "" if lef is None else f" {layers[port]} |"
        lines.append(f"| {port} | {directions[port]} |{pin} {notes[port]} |")
    return "\n".join(lines)


def hand_table(rows):
    """Hand figures given as (name, value, unit, condition)."""
    lines = ["| Figure | Value | Unit | Condition |", "|---|---|---|---|"]
    for row in rows:
        if len(row) != 4:
            raise DatasheetError(f"hand figures: {row!r} is not (name, value, unit, condition)")
        name, value, unit, condition = row
        finite = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not (finite and math.isfinite(value)):
            raise DatasheetError(f"hand figures: {name} has no finite value ({value!r})")
        lines.append(f"| {name} | {number(value)} | {unit} | {condition} |")
    if len(lines) == 2:
        raise DatasheetError("hand figures: no rows")
    return "\n".join(lines)


def lef_layers(text):
    """{pin: metal} of a LEF macro's pins, one metal each."""
    layers, pin = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"] and len(words) == 2:
            pin = words[1]
        elif words[:1] == ["END"] and pin is not None and words[1:] == [pin]:
            pin = None
        elif words[:1] == ["LAYER"] and pin is not None:
            if len(words) < 2:
                raise DatasheetError(f"LEF: unreadable line {line.strip()!r}")
            if layers.setdefault(pin, words[1]) != words[1]:
                raise DatasheetError(f"LEF: pin {pin} on two metals")
    if not layers:
        raise DatasheetError("LEF: no pins")
    return layers


def _subckts(netlist, cell):
    try:
        cells = parse(netlist)
    except NetlistError as error:
        raise DatasheetError(f"schematic: {error}") from None
    if cell.lower() not in cells:
        raise DatasheetError(f"schematic: no subcircuit {cell}")
    return cells


def subckt_ports(netlist, cell):
    return _subckts(netlist, cell)[cell.lower()].ports


def size_table(netlist, cell):
    """Devices of the top cell's parts, with their sizes and unit counts."""
    cells = _subckts(netlist, cell)
    lines = ["| Device | Part | Model | W (um) | L (um) | Units | Dummies |",
             "|---|---|---|---|---|---|---|"]
    for part in cells[cell.lower()].instances:
        instance = part.name.upper()
        if part.model not in cells:
            raise DatasheetError(f"schematic: {instance} places {part.model}, "
                                 "which is not defined")
        groups = {}
        for device in _leaves(cells[part.model], cells):
            stem = re.sub(r"_\d+$", "", device.name[1:]).upper()
            dummy = stem in DUMMIES
            name = "dummy" if dummy else (instance[1:] if len(stem) == 1 else stem)
            key = (name, device.model, device.params.get("w", "-"), device.params.get("l", "-"))
            groups[key] = groups.get(key, 0) + 1
        named = [key for key in groups if key[0] != "dummy"]
        if not named:
            raise DatasheetError(f"schematic: {instance} holds no device")
        dummies = sum(count for key, count in groups.items() if key[0] == "dummy")
        for index, key in enumerate(named):
            name, model, w, l = key
            spare = str(dummies) if index == 0 and dummies else ""
            lines.append(f"| {name} | {instance} | {model.removeprefix('sky130_fd_pr__')} "
                         f"| {w} | {l} | {groups[key]} | {spare} |")
    return "\n".join(lines)


def _leaves(subckt, cells, depth=0):
    if depth > 8:
        raise DatasheetError(f"schematic: {subckt.name} nests too deep")
    for instance in subckt.instances:
        if instance.model in cells:
            yield from _leaves(cells[instance.model], cells, depth + 1)
        else:
            yield instance


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def read_data(path):
    """Two columns of wrdata output."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"data of the run not found: {path}")
    xs, ys = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            x, y = (float(word) for word in words)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: not two numbers: {line!r}") from None
        xs.append(x)
        ys.append(y)
    if len(xs) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    return xs, ys


def folder(where):
    """The run's folder name of a point, 'ss temp=125 vdd=3.0' as 'ss_temp_125_vdd_3.0'."""
    tokens = where.split()
    return "_".join([tokens[0]] + [part for token in tokens[1:] for part in token.split("=")])


def figure_at(points, row, where):
    found = [point.value for point in points if point.row == row and point.where == where]
    if len(found) != 1:
        raise DatasheetError(f"row {row} has no single value at {where!r}")
    return found[0]


def interpolate(xs, ys, x):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise DatasheetError(f"{x:g} lies outside the data from {xs[0]:g} to {xs[-1]:g}")


def _agree(name, value, reference, tolerance):
    if not math.isclose(value, reference, rel_tol=tolerance):
        raise DatasheetError(f"{name}: {value:.6g} in the data against {reference:.6g} "
                             f"in the run's values")


def temperature_curves(spec, corners, points, supply):
    """I_out against temperature at each corner, held to iout_27c and tc_ratio."""
    curves = {}
    for corner in corners:
        temps, currents = read_data(spec / "temp" / f"{corner}_vdd_{supply}" / "temp.dat")
        _agree(f"I_out at 27 C, {corner}", interpolate(temps, currents, 27.0),
               figure_at(points, "iout_27c", f"{corner} temp=27 vdd={supply}") * 1e-6,
               TEMP_AGREE)
        _agree(f"I_out ratio, {corner}", currents[-1] / currents[0],
               figure_at(points, "tc_ratio", f"{corner} vdd={supply}"), AGREE)
        curves[corner] = (temps, currents)
    return curves


def noise_spectrum(spec, points, where):
    frequencies, noise = read_data(spec / "noise" / folder(where) / "noise.dat")
    at = [value for frequency, value in zip(frequencies, noise) if abs(frequency - 1e5) < 1]
    if len(at) != 1:
        raise DatasheetError(f"noise at {where}: no single point at 100 kHz")
    _agree(f"noise at 100 kHz, {where}", at[0] * 1e12, figure_at(points, "noise_100k", where),
           NOISE_AGREE)
    return frequencies, noise


def startup_wave(spec, points, where, settled=None):
    times, currents = read_data(spec / "startup" / folder(where) / "startup.dat")
    if settled is not None:
        _agree(f"settled I_out, {where}", currents[-1], settled * 1e-6, SETTLE_AGREE)
    return times, currents


@dataclass(frozen=True)
class Plotting:
    spec:     Path
    corners:  list
    points:   list
    worst_of: dict
    caption:  str

    def worst(self, row):
        if row not in self.worst_of:
            raise DatasheetError(f"plots: the configuration has no row {row}")
        return self.worst_of[row]


def _figure():
    from matplotlib import pyplot
    return pyplot.subplots(figsize=(6.4, 4.0))


def _save(figure, path):
    from matplotlib import pyplot
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def plot_temperature(plotting, path):
    curves = temperature_curves(plotting.spec, plotting.corners, plotting.points, "3.0")
    figure, axes = _figure()
    for corner, (temps, currents) in curves.items():
        axes.plot(temps, [current * 1e6 for current in currents], label=corner)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("I_out (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend(ncol=3, fontsize=8)
    _save(figure, path)
    return (f"The output current against temperature at the nine corners at 3.0 V is plotted "
            f"below from the temp bench of {plotting.caption}.\n\n"
            f"![I_out against temperature at the corners]({path.name})")


def plot_startup(plotting, path):
    spec, points, slowest = plotting.spec, plotting.points, plotting.worst("startup")
    settled = figure_at(points, "iout_27c", NOMINAL)
    waves = {NOMINAL: startup_wave(spec, points, NOMINAL, settled)}
    waves[slowest] = startup_wave(spec, points, slowest)
    figure, axes = _figure()
    for where, (times, currents) in waves.items():
        axes.plot([time * 1e6 for time in times], [current * 1e6 for current in currents],
                  label=place(where))
    axes.axvline(10.0, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("Time from the start of the supply ramp (us)")
    axes.set_ylabel("I_out (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, path)
    return (f"The start-up after the 10 us supply ramp is plotted below at tt, 27 C, 3.0 V and "
            f"at the slowest point ({place(slowest)}), from the startup bench of "
            f"{plotting.caption}. The dotted line marks the end of the ramp.\n\n"
            f"![Start-up after the supply ramp]({path.name})")


def plot_noise(plotting, path):
    from matplotlib.ticker import ScalarFormatter

    spec, points, noisiest = plotting.spec, plotting.points, plotting.worst("noise_100k")
    spectra = {NOMINAL: noise_spectrum(spec, points, NOMINAL)}
    spectra[noisiest] = noise_spectrum(spec, points, noisiest)
    figure, axes = _figure()
    for where, (frequencies, noise) in spectra.items():
        axes.loglog(frequencies, [value * 1e12 for value in noise], marker=".",
                    label=place(where))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output current noise (pA/rtHz)")
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(ScalarFormatter())
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, path)
    return (f"The output current noise is plotted below at tt, 27 C, 3.0 V and at the noisiest "
            f"point at 100 kHz ({place(noisiest)}), from the noise bench of "
            f"{plotting.caption}.\n\n"
            f"![Output current noise]({path.name})")


PLOTS = {"temp": plot_temperature, "startup": plot_startup, "noise": plot_noise}


def draw_plots(kinds, run, corners, points, summaries, doc, stem, caption):
    """The PNGs of `kinds` beside the datasheet, and their Markdown."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    unknown = [kind for kind in kinds if kind not in PLOTS]
    if unknown or not kinds:
        raise DatasheetError(f"plots: {', '.join(unknown) or 'none'} named; "
                             f"known plots are {', '.join(PLOTS)}")
    pyplot.rcParams.update({"font.size": 9})
    plotting = Plotting(Path(run) / "spec", corners, points,
                        {summary.row.name: summary.worst.where for summary in summaries
                         if summary.count},
                        caption)
    paths, texts = {}, []
    for kind in kinds:
        paths[kind] = Path(doc) / f"{stem}_{kind}.png"
        texts.append(PLOTS[kind](plotting, paths[kind]))
    return "\n\n".join(texts), paths


# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

def fill(template, parts):
    """The template with every {{place}} filled; an unknown or unfilled place is an error."""
    found = PLACE.findall(template)
    unknown = sorted(set(found) - set(parts))
    if unknown:
        raise DatasheetError(f"template: unknown places {', '.join(unknown)}")
    missing = sorted(set(parts) - set(found))
    if missing:
        raise DatasheetError(f"template: places {', '.join(missing)} are not used")
    return PLACE.sub(lambda match: parts[match[1]], template)


def run_text(cell, sheet, name, command, commit, verdict):
    text = (f"This datasheet is generated by `python -m slicebias.views.datasheet {cell}` "
            f"from the source doc/src/{name} and from the run of `{command}` on commit "
            f"{commit}, which ended in SIGNOFF {verdict}.")
    if sheet.netlist == "layout":
        return (text + " Every figure of the tables of ports, sizes, measured rows and stretch "
                "rows and every plot is taken from that run.")
    plots = "the plot is" if len(sheet.plots) == 1 else "every plot is"
    text += (f" The block has no layout yet, so every row of that run was simulated on "
             f"{NETLISTS[sheet.netlist]}. Every figure of the tables of sizes, measured rows "
             f"and stretch rows and {plots} taken from that run")
    if sheet.hand:
        text += f", and the hand figures from {sheet.hand}"
    return text + "."


def generate(cell, config, run, template, out, commit, root=".", block=None):
    """Write the datasheet `out` and its plots from the run folder `run`."""
    sheet = sheet_of(cell)
    root, run, out = Path(root), Path(run), Path(out)
    command = f"signoff run {config}"
    verdict = read_report(run / "report.json", root)
    rows = read_rows(root / config)
    points = read_values(run / "spec" / "values.csv", sheet.netlist)
    table = read_table(run / "spec" / "table.md")
    summaries = summarise(rows, points, table)
    corners = [corner["name"] for corner in read_config(root / config).get("corner", [])]
    if not corners:
        raise DatasheetError(f"{config}: no corners")

    module = importlib.import_module(block or f"slicebias.blocks.{cell.split('_')[0]}")
    netlist_path = root / read_config(root / config)["library"]["schematic"].format(cell=cell)
    if not netlist_path.is_file():
        raise DatasheetError(f"schematic of the run not found: {netlist_path}")
    netlist = netlist_path.read_text()
    ports = subckt_ports(netlist, cell)
    if ports != list(module.PORTS):
        raise DatasheetError(f"schematic ports {ports} differ from the block's {module.PORTS}")
    lef = None
    if sheet.lef:
        lef_path = root / "lef" / f"{cell}.lef"
        if not lef_path.is_file():
            raise DatasheetError(f"LEF not found: {lef_path}")
        lef = lef_path.read_text()
    source = Path(template)
    if not source.is_file():
        raise DatasheetError(f"template not found: {source}")
    text = source.read_text()
    fill(text, dict.fromkeys(places(sheet), ""))

    caption = f"`{command}` on commit {commit}"
    plots, pictures = draw_plots(sheet.plots, run, corners, points, summaries, out.parent,
                                 out.stem, caption)
    parts = {
        "run":         run_text(cell, sheet, out.name, command, commit, verdict),
        "ports":       port_table(ports, module.DIRECTIONS, module.PORT_NOTES, lef),
        "sizes":       size_table(netlist, cell),
        "measured":    measured_table([s for s in summaries if not s.row.stretch]),
        "stretch":     measured_table([s for s in summaries if s.row.stretch]),
        "definitions": definitions_table(rows),
        "plots":       plots,
    }
    if sheet.hand:
        parts["hand"] = hand_table(importlib.import_module(sheet.hand).table())
    banner = (f"<!-- Generated by slicebias.views.datasheet from doc/src/{out.name} and the "
              f"run of commit {commit}; edit the source, not this file. -->\n\n")
    out.write_text(banner + fill(text, parts))
    return [out, *pictures.values()]


def clean_commit(root, allowed):
    """HEAD's short hash, where no tracked file but the datasheet's own differs from it."""
    try:
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                cwd=root, capture_output=True, text=True, check=True).stdout
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git: {error}") from error
    changed = sorted(line[3:] for line in status.splitlines() if line[3:] not in allowed)
    if changed:
        raise DatasheetError("commit first; changed since HEAD: " + ", ".join(changed))
    return head


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.views.datasheet",
                                     description="datasheet of a block from its sign-off run")
    parser.add_argument("cell")
    parser.add_argument("--config", help="default signoff/NAME.toml of the block's module")
    parser.add_argument("--run", help="default build/signoff/NAME")
    args = parser.parse_args(argv)

    name = args.cell.split("_")[0]
    config = args.config or f"signoff/{name}.toml"
    run = args.run or f"build/signoff/{name}"
    try:
        sheet = sheet_of(args.cell)
        out = Path("doc") / f"{sheet.stem}.md"
        allowed = {str(out)} | {f"doc/{sheet.stem}_{kind}.png" for kind in sheet.plots}
        commit = clean_commit(".", allowed)
        written = generate(args.cell, config, run, Path("doc/src") / out.name, out, commit)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{args.cell}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
