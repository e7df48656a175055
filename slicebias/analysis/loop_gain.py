# ==========================================================================
# loop_gain.py  loop gain by Middlebrook double injection
# ==========================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slicebias.analysis.wrdata import numeric_rows

# ---------------------------------------------------------------------------
# Sweep and run
# ---------------------------------------------------------------------------
POINTS_PER_DECADE = 20
FSTART            = 0.1               # Hz
FSTOP             = 1e9               # Hz
MIN_POINTS        = 3
MAX_PHASE_STEP    = 90.0              # degrees between adjacent points
RUN_TIMEOUT       = 600               # s
SIGNIFICANT       = 6

RUN_DECK    = "loop.cir"
RUN_DATA    = "loop.dat"
RUN_LOG     = "loop.log"
VOLTAGE_RUN = "xv"
CURRENT_RUN = "xi"

SPICEINIT = (
    "set num_threads=1\n"
    "set ngbehavior=hsa\n"
    "set ng_nomodcheck\n"
)

# ngspice reports most deck and analysis failures on its output and still
# exits with 0, so the log is read as well as the exit code.
FAILURE_PATTERNS = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error\b",
    r"\baborted\b",
    r"\binterrupted\b",
    r"^\s*doanalyses:",
    r"no simulations run",
    r"\bfatal\b",
)]

# ---------------------------------------------------------------------------
# Element pins
# ---------------------------------------------------------------------------
NODE_COUNTS = {
    "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "w": 2,
    "j": 3, "z": 3, "q": 3,
    "e": 4, "g": 4, "m": 4, "s": 4, "t": 4,
}
BEHAVIOURAL = ("value", "vol", "cur", "poly", "table", "laplace", "freq")


class LoopError(RuntimeError):
    pass


# ===========================================================================
# Netlist text
# ===========================================================================

@dataclass
class Statement:
    first: int
    rest:  list
    text:  str

    @property
    def words(self):
        return split_words(self.text)

    @property
    def keyword(self):
        return self.text.split(maxsplit=1)[0].lower() if self.text else ""


def uncomment(text):
    return re.sub(r"(;|\s\$).*$", "", text).strip()


def statements(lines):
    """Logical lines with their physical line indices; comments are left out."""
    found = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.startswith("$"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise ValueError(f"line {index + 1}: continuation line with nothing before it")
            found[-1].rest.append(index)
            found[-1].text += " " + uncomment(stripped[1:])
            continue
        found.append(Statement(index, [], uncomment(stripped)))
    return found


def split_words(text):
    """Whitespace-separated words, keeping {..}, (..) and '..' whole and k = v as k=v."""
    text = re.sub(r"\s*=\s*", "=", text)
    found, word, depth, quoted = [], "", 0, False
    for char in text:
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "{(":
            depth += 1
        elif not quoted and char in "})":
            depth -= 1
        if char.isspace() and depth == 0 and not quoted:
            if word:
                found.append(word)
            word = ""
        else:
            word += char
    if depth or quoted:
        raise ValueError(f"unbalanced brackets or quotes in {text!r}")
    if word:
        found.append(word)
    return found


def parameters(found):
    pairs = (word.split("=", 1) for word in found if "=" in word)
    return {key.lower(): value for key, value in pairs}


def positional(found):
    return [word for word in found if "=" not in word and word.lower() != "params:"]


def node_words(found, pin):
    """The node words of one element line, checked to hold `pin`."""
    name = found[0]
    kind = name[0].lower()

    if kind == "x":
        last = max((index for index, word in enumerate(found)
                    if index > 0 and "=" not in word and word.lower() != "params:"), default=0)
        if last == 0:
            raise ValueError(f"cannot parse instance line {' '.join(found)!r}: no subcircuit name")
        nodes = found[1:last]
    elif kind in NODE_COUNTS:
        count = NODE_COUNTS[kind]
        if kind in "eg" and len(found) > 3 and found[3].lower().startswith(BEHAVIOURAL):
            count = 2
        if kind == "q" and pin == count:
            raise ValueError(f"cannot parse instance line {' '.join(found)!r}: "
                             f"whether {name} has a substrate pin depends on its model")
        if len(found) < count + 1:
            raise ValueError(f"cannot parse instance line {' '.join(found)!r}: "
                             f"{name} needs {count} nodes")
        nodes = found[1:count + 1]
    else:
        raise ValueError(f"cannot parse instance line {' '.join(found)!r}: "
                         f"no known pin order for elements of kind {kind.upper()}")

    for node in nodes:
        if "=" in node or node[0] in "{('":
            raise ValueError(f"cannot parse instance line {' '.join(found)!r}: "
                             f"{node!r} is not a node")
    if not 0 <= pin < len(nodes):
        raise ValueError(f"pin {pin} of {name} is out of range: it has {len(nodes)} pins")
    return nodes


# ===========================================================================
# Broken loop
# ===========================================================================

@dataclass(frozen=True)
class Cut:
    text:    str
    subckt:  str
    net:     str
    driver:  str


def find_subckt(found, subckt):
    """(start, end) statement indices of a top-level subcircuit."""
    spans, depth, start = [], 0, None
    for index, statement in enumerate(found):
        keyword = statement.keyword
        if keyword == ".subckt":
            names = statement.words
            if len(names) < 2:
                raise ValueError(f".subckt without a name: {statement.text!r}")
            if depth == 0 and names[1].lower() == subckt.lower():
                start = index
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth < 0:
                raise ValueError(f".ends without a .subckt: {statement.text!r}")
            if depth == 0 and start is not None:
                spans.append((start, index))
                start = None
    if start is not None:
        raise ValueError(f"subcircuit {subckt} has no .ends")
    if not spans:
        raise ValueError(f"subcircuit {subckt} not found in the netlist")
    if len(spans) > 1:
        raise ValueError(f"subcircuit {subckt} is defined {len(spans)} times")
    return spans[0]


def cut(netlist_text, subckt, instance, pin):
    """The netlist with a `<subckt>_loop` copy broken at one instance pin."""
    if isinstance(pin, bool) or not isinstance(pin, int):
        raise ValueError(f"pin must be a whole number, got {pin!r}")
    lines = netlist_text.splitlines()
    found = statements(lines)
    start, end = find_subckt(found, subckt)
    header = found[start].words
    name = header[1]
    loop_name = f"{name}_loop"

    # checks against the original
    for statement in found:
        if statement.keyword == ".subckt" and statement.words[1].lower() == loop_name.lower():
            raise ValueError(f"subcircuit {loop_name} is already in the netlist")
    clash = {"vac", "iac"} & set(parameters(header))
    if clash:
        raise ValueError(f"subcircuit {name} already has parameters {sorted(clash)}")

    # instance at the top level of the subcircuit
    depth, matches = 0, []
    for index in range(start + 1, end):
        keyword = found[index].keyword
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword == instance.lower():
            matches.append(index)
    if not matches:
        raise ValueError(f"instance {instance} not found in subcircuit {name}")
    if len(matches) > 1:
        raise ValueError(f"instance {instance} appears {len(matches)} times in subcircuit {name}")
    target = found[matches[0]]
    element = target.words
    nodes = node_words(element, pin)
    net = nodes[pin]
    driver = f"{net}_drv"
    if net == "0":
        raise ValueError(f"pin {pin} of {instance} is on ground node 0")

    # names the copy adds
    taken = {word.lower() for statement in found[start:end + 1] for word in statement.words}
    for added in (driver, "vprobe", "iprobe"):
        if added.lower() in taken:
            raise ValueError(f"{added} is already used in subcircuit {name}")

    # the copy
    element[1 + pin] = driver
    skipped = set(found[start].rest) | set(target.rest)
    copy = []
    for index in range(found[start].first, found[end].first + 1):
        if index in skipped:
            continue
        if index == found[start].first:
            copy.append(" ".join([header[0], loop_name] + header[2:] + ["vac=0", "iac=0"]))
        elif index == target.first:
            copy.append(" ".join(element))
            copy.append(f"Vprobe {net} {driver} dc 0 ac {{vac}}")
            copy.append(f"Iprobe 0 {driver} dc 0 ac {{iac}}")
        elif index == found[end].first:
            copy.append(f".ends {loop_name}")
        else:
            copy.append(lines[index])

    # ngspice stops reading at .end, so the copy goes before it
    ending = [statement.first for statement in found if statement.keyword == ".end"]
    at = ending[0] if ending else len(lines)
    text = "\n".join(lines[:at] + [""] + copy + lines[at:]) + "\n"
    return Cut(text, loop_name, net, driver)


def break_pin(netlist_text, subckt, instance, pin):
    """The netlist with `<subckt>_loop` appended, `instance` pin `pin` moved to `<net>_drv`."""
    return cut(netlist_text, subckt, instance, pin).text


# ===========================================================================
# Deck and run
# ===========================================================================

def deck_body(deck_text, loop_name):
    """Deck lines up to .end, checked for the two injection instances."""
    lines = deck_text.splitlines()
    found = statements(lines)
    stop = len(lines)
    runs = {}
    for statement in found:
        keyword = statement.keyword
        if keyword in (".control", ".endc"):
            raise ValueError("the deck has a .control section; the run deck carries its own")
        if keyword == ".end":
            stop = statement.first
            break
        if keyword in (VOLTAGE_RUN, CURRENT_RUN):
            if keyword in runs:
                raise ValueError(f"the deck has more than one instance {keyword}")
            runs[keyword] = statement.words

    wanted = {VOLTAGE_RUN: {"vac": 1.0, "iac": 0.0}, CURRENT_RUN: {"vac": 0.0, "iac": 1.0}}
    for run, values in wanted.items():
        if run not in runs:
            raise ValueError(f"the deck has no instance {run.upper()} of {loop_name}")
        found_words = runs[run]
        names = positional(found_words)
        if names[-1].lower() != loop_name.lower():
            raise ValueError(f"instance {run.upper()} of the deck is a {names[-1]}, not {loop_name}")
        given = parameters(found_words)
        for key, value in values.items():
            text = given.get(key, "0").strip("{}'")
            try:
                number = float(text)
            except ValueError:
                raise ValueError(f"{key}={text} on {run.upper()} is not a plain number") from None
            if number != value:
                raise ValueError(f"instance {run.upper()} needs {key}={value:g}, has {key}={text}")
    return "\n".join(lines[:stop]) + "\n"


def spice_path(path):
    return '"' + str(Path(path).resolve()) + '"'


def vector_names(net, driver):
    return [
        f"v({VOLTAGE_RUN}.{net.lower()})",
        f"v({VOLTAGE_RUN}.{driver.lower()})",
        f"v.{VOLTAGE_RUN}.vprobe#branch",
        f"v.{CURRENT_RUN}.vprobe#branch",
    ]


def run_deck(body, broken, names, header, fstart, fstop, title):
    lines = [f"* {title}"]
    if header is not None:
        lines.append(f".include {spice_path(header)}")
    lines += [
        f".include {spice_path(broken)}",
        body.rstrip(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec {POINTS_PER_DECADE} {fstart:.9g} {fstop:.9g}",
        f"wrdata {RUN_DATA} " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def failures(log, loop_name):
    """Failure lines of an ngspice log.

    ngspice keeps the first of two subcircuits of one name and only warns, so
    a second definition of the broken copy is taken as a failure.
    """
    redefined = re.compile(rf"redefinition of \.subckt {re.escape(loop_name)}\b", re.IGNORECASE)
    return [line.strip() for line in log.splitlines()
            if redefined.search(line) or any(pattern.search(line) for pattern in FAILURE_PATTERNS)]


def read_wrdata(path, names):
    """(frequency, {name: complex vector}) from a wrdata file with one scale column."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no output file")
    rows = path.read_text().splitlines()
    if not rows:
        raise ValueError(f"{path}: empty output file")

    expected = ["frequency"] + [name for name in names for _ in (0, 1)]
    header = rows[0].split()
    if [word.lower() for word in header] != [name.lower() for name in expected]:
        raise ValueError(f"{path}: header {header} is not {expected}")

    table = numeric_rows(path, rows[1:], len(expected), first_line=2)
    if len(table) < MIN_POINTS:
        raise ValueError(f"{path}: {len(table)} data rows, at least {MIN_POINTS} needed")

    data = np.array(table)
    vectors = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    return data[:, 0], vectors


def check_sweep(frequency, fstart, fstop):
    step = 10.0 ** (1.0 / POINTS_PER_DECADE)
    if not math.isclose(frequency[0], fstart, rel_tol=1e-6):
        raise ValueError(f"sweep starts at {frequency[0]:g} Hz, not at {fstart:g} Hz")
    if frequency[-1] * step * (1.0 + 1e-6) < fstop or frequency[-1] > fstop * (1.0 + 1e-6):
        raise ValueError(f"sweep ends at {frequency[-1]:g} Hz, not at {fstop:g} Hz")


def middlebrook(v_drive, v_load, i_probe, injected=1.0):
    """Loop gain from the two injections.

    Tv = -v_drive / v_load and Ti = -i_drive / i_load, combined as
    T = (Tv Ti - 1) / (Tv + Ti + 2). The form below is that ratio multiplied
    through by v_load i_load, so that an ideal current driver (v_load = 0) or
    an ideal voltage driver (i_load = 0) gives Ti or Tv instead of inf / inf.
    """
    # ngspice's branch current flows from the load side (+) to the driver side (-)
    i_load = -np.asarray(i_probe)
    i_drive = i_load - injected
    v_drive = np.asarray(v_drive)
    v_load = np.asarray(v_load)
    numerator = v_drive * i_drive - v_load * i_load
    denominator = 2.0 * v_load * i_load - v_drive * i_load - v_load * i_drive
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / denominator


@dataclass(frozen=True)
class Sweep:
    frequency: np.ndarray
    loop:      np.ndarray
    workdir:   Path


def measure(deck, subckt, instance, pin, netlist, header=None, workdir=None,
            fstart=FSTART, fstop=FSTOP):
    """Run both injections in ngspice and return the loop gain against frequency."""
    if not (math.isfinite(fstart) and math.isfinite(fstop) and 0.0 < fstart < fstop):
        raise ValueError(f"sweep needs 0 < fstart < fstop, got {fstart:g} to {fstop:g} Hz")
    for what, path in (("deck", deck), ("netlist", netlist), ("header", header)):
        if path is not None and not Path(path).is_file():
            raise ValueError(f"{what} {path} not found")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise LoopError("ngspice not found on PATH")

    # decks
    broken = cut(Path(netlist).read_text(), subckt, instance, pin)
    body = deck_body(Path(deck).read_text(), broken.subckt)
    names = vector_names(broken.net, broken.driver)
    workdir = Path(workdir) if workdir is not None else Path(tempfile.mkdtemp(prefix="loop_gain_"))
    workdir.mkdir(parents=True, exist_ok=True)
    netlist_copy = workdir / f"{broken.subckt}.spice"
    netlist_copy.write_text(broken.text)
    title = f"loop gain of {subckt}, {instance} pin {pin} on {broken.net}"
    (workdir / RUN_DECK).write_text(run_deck(body, netlist_copy, names, header,
                                             fstart, fstop, title))
    (workdir / ".spiceinit").write_text(SPICEINIT)
    data = workdir / RUN_DATA
    data.unlink(missing_ok=True)

    # run
    try:
        result = subprocess.run([ngspice, "-b", RUN_DECK], cwd=workdir, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LoopError(f"ngspice ran longer than {RUN_TIMEOUT} s in {workdir}") from None
    log = result.stdout + result.stderr
    (workdir / RUN_LOG).write_text(log)
    problems = failures(log, broken.subckt)
    if result.returncode != 0 or problems:
        shown = "\n  ".join(problems[:10]) or "(no error line)"
        raise LoopError(f"ngspice failed, exit code {result.returncode}, in {workdir} "
                        f"(log {RUN_LOG}):\n  {shown}")

    # loop gain
    frequency, vectors = read_wrdata(data, names)
    check_sweep(frequency, fstart, fstop)
    v_load, v_drive, _, i_probe = (vectors[name] for name in names)
    loop = middlebrook(v_drive, v_load, i_probe)
    if not np.all(np.isfinite(loop)):
        bad = frequency[~np.isfinite(loop)][0]
        raise ValueError(f"loop gain is not finite at {bad:g} Hz; check the break point")
    return Sweep(frequency, loop, workdir)


# ===========================================================================
# Margins
# ===========================================================================

@dataclass(frozen=True)
class Crossing:
    frequency:    float               # Hz
    phase_margin: float               # degrees
    falling:      bool


@dataclass(frozen=True)
class Margins:
    dc_gain_db:   float
    crossings:    tuple
    phase_margin: float | None
    crossover:    float | None
    stable:       bool
    reason:       str


def margins(freq, loop):
    """Unity-gain crossings, phase margins and the verdict of a loop gain T(f).

    The phase is unwrapped from the lowest frequency, and each margin is
    180 + angle(T). The least margin over all crossings is the figure.
    """
    frequency = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)

    # data checks
    if frequency.ndim != 1 or loop.shape != frequency.shape:
        raise ValueError(f"frequency {frequency.shape} and loop gain {loop.shape} "
                         "must be vectors of one length")
    if frequency.size < MIN_POINTS:
        raise ValueError(f"{frequency.size} frequencies, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise ValueError("frequency or loop gain holds NaN or infinite values")
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise ValueError("frequencies must be positive and strictly rising")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0.0):
        raise ValueError(f"loop gain is zero at {frequency[magnitude == 0.0][0]:g} Hz")

    gain_db = 20.0 * np.log10(magnitude)
    dc_gain_db = float(gain_db[0])

    # sign at the lowest frequency
    if loop[0].real < 0.0 and magnitude[0] > 1.0:
        reason = (f"positive feedback at {frequency[0]:g} Hz, "
                  f"T = {loop[0].real:.4g}{loop[0].imag:+.4g}j")
        return Margins(dc_gain_db, (), None, None, False, reason)

    # crossings
    if magnitude[-1] >= 1.0:
        raise ValueError(f"|T| is {magnitude[-1]:.4g} at {frequency[-1]:g} Hz, the end of the "
                         "sweep; the last unity-gain crossing is not in it")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_frequency = np.log10(frequency)
    above = gain_db >= 0.0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    crossings = []
    for k in changes:
        fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        at = log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k])
        angle = phase[k] + fraction * (phase[k + 1] - phase[k])
        crossings.append(Crossing(float(10.0 ** at), float(180.0 + angle), bool(above[k])))
    if not any(crossing.falling for crossing in crossings):
        raise ValueError(f"|T| never falls through 1; it peaks at {magnitude.max():.4g}")

    # Unwrapping takes the shorter way round, so a true step of more than half
    # a turn between two points would move every later margin by 360 degrees.
    # Steps above a quarter turn are refused to stay well clear of that.
    steps = np.abs(np.diff(phase[:changes[-1] + 2]))
    if steps.max() > MAX_PHASE_STEP:
        k = int(np.argmax(steps))
        raise ValueError(f"phase steps by {steps[k]:.4g} deg from {frequency[k]:g} to "
                         f"{frequency[k + 1]:g} Hz, too sharp to unwrap at the points taken")

    # verdict
    worst = min(crossings, key=lambda crossing: crossing.phase_margin)
    stable = worst.phase_margin > 0.0
    reason = "" if stable else (f"phase margin {worst.phase_margin:.4g} deg at "
                                f"{worst.frequency:.6g} Hz is at or below 0")
    return Margins(dc_gain_db, tuple(crossings), worst.phase_margin, worst.frequency,
                   stable, reason)


# ===========================================================================
# Command line
# ===========================================================================

def number_text(value):
    """At least SIGNIFICANT significant digits, trailing zeros kept."""
    if value == 0.0:
        return "0." + "0" * (SIGNIFICANT - 1)
    decimals = max(0, SIGNIFICANT - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.analysis.loop_gain",
                                     description="loop gain by Middlebrook double injection")
    parser.add_argument("--deck", required=True, help="deck with instances XV and XI")
    parser.add_argument("--subckt", required=True, help="subcircuit holding the loop")
    parser.add_argument("--instance", required=True, help="instance driving the broken net")
    parser.add_argument("--pin", required=True, type=int, help="pin of the instance, from 0")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER") or None,
                        help="model set-up included first (default $SIGNOFF_HEADER)")
    parser.add_argument("--workdir", default=None,
                        help="run folder (default $SIGNOFF_DIR/loop_gain, else a new temp folder)")
    parser.add_argument("--fstart", type=float, default=FSTART, help="Hz (default 0.1)")
    parser.add_argument("--fstop", type=float, default=FSTOP, help="Hz (default 1e9)")
    args = parser.parse_args(argv)

    if not args.netlist:
        print("loop_gain: error: no --netlist and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    workdir = args.workdir
    if workdir is None and os.environ.get("SIGNOFF_DIR"):
        # a folder of its own, so that the bench's .spiceinit and decks stay as they are
        workdir = Path(os.environ["SIGNOFF_DIR"]) / "loop_gain"

    try:
        sweep = measure(args.deck, args.subckt, args.instance, args.pin, args.netlist,
                        args.header, workdir, args.fstart, args.fstop)
        result = margins(sweep.frequency, sweep.loop)
    except (ValueError, LoopError, OSError) as error:
        print(f"loop_gain: error: {error}", file=sys.stderr)
        return 2

    if not result.stable:
        print(f"loop unstable: {result.reason}")
        return 1
    print(f"loop_pm = {number_text(result.phase_margin)}")
    print(f"loop_gain_db = {number_text(result.dc_gain_db)}")
    print(f"loop_fc_khz = {number_text(result.crossover / 1e3)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
