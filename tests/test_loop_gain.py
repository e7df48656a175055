# ==========================================================================
# test_loop_gain.py  Middlebrook loop gain against a two-pole loop
# ==========================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slicebias.analysis import loop_gain
from spice_cases import deck_parameters

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "loop"
NETLIST = CASES / "twopole.spice"

TOL_MARGIN    = 1.0                   # degrees
TOL_CROSSOVER = 0.02
TOL_GAIN_DB   = 0.05
FSTART        = 0.1                   # Hz, the tool's default

OUTPUT = re.compile(r"^(loop_pm|loop_gain_db|loop_fc_khz) = (-?\d+\.?\d*)$")


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def hand_loop(deck):
    """(dc gain dB, crossover Hz, phase margin deg) of the deck's two poles."""
    p = deck_parameters(deck)
    load1 = p["ro1"] * p["r1"] / (p["ro1"] + p["r1"])
    gain = p["gm1"] * load1 * p["gm2"] * p["r2"]
    pole1 = 1.0 / (2.0 * math.pi * load1 * p["c1"])
    pole2 = 1.0 / (2.0 * math.pi * p["r2"] * p["c2"])

    # |T| = 1 as a quadratic in f^2
    a = 1.0 / (pole1 * pole2) ** 2
    b = 1.0 / pole1 ** 2 + 1.0 / pole2 ** 2
    c = 1.0 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a))

    margin = 180.0 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    gain_low = gain / abs((1 + 1j * FSTART / pole1) * (1 + 1j * FSTART / pole2))
    return 20.0 * math.log10(gain_low), crossover, margin


def run_tool(deck, workdir, *extra, env=None):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    environment.update(env or {})
    command = [sys.executable, "-m", "slicebias.analysis.loop_gain", "--deck", str(deck),
               "--subckt", "twopole", "--instance", "X1", "--pin", "0", *extra]
    if workdir is not None:
        command += ["--workdir", str(workdir)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)


def printed(result):
    assert result.returncode == 0, f"exit {result.returncode}:\n{result.stdout}{result.stderr}"
    lines = result.stdout.splitlines()
    found = [OUTPUT.match(line) for line in lines]
    assert all(found) and len(lines) == 3, f"unexpected output:\n{result.stdout}"
    for match in found:
        digits = match.group(2).replace("-", "").replace(".", "").lstrip("0")
        assert len(digits) >= 4, f"fewer than 4 significant digits: {match.group(0)}"
    return {match.group(1): float(match.group(2)) for match in found}


def check_against_hand(deck, gain_db, crossover, margin):
    hand_gain_db, hand_crossover, hand_margin = hand_loop(deck)
    assert abs(margin - hand_margin) <= TOL_MARGIN, (
        f"{deck.name}: margin {margin:.3f} against hand {hand_margin:.3f} deg")
    assert abs(crossover / hand_crossover - 1.0) <= TOL_CROSSOVER, (
        f"{deck.name}: crossover {crossover:.6g} against hand {hand_crossover:.6g} Hz")
    assert abs(gain_db - hand_gain_db) <= TOL_GAIN_DB, (
        f"{deck.name}: dc gain {gain_db:.4f} against hand {hand_gain_db:.4f} dB")


# ---------------------------------------------------------------------------
# Two-pole loop in ngspice
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("deck, nominal", [("twopole_60.sp", 60.0), ("twopole_45.sp", 45.0)])
def test_margin_against_hand(tmp_path, deck, nominal):
    deck = CASES / deck
    assert abs(hand_loop(deck)[2] - nominal) < 0.5, "deck values no longer give the named margin"
    values = printed(run_tool(deck, tmp_path, "--netlist", str(NETLIST)))
    check_against_hand(deck, values["loop_gain_db"], 1e3 * values["loop_fc_khz"],
                       values["loop_pm"])


def test_netlist_and_folder_from_environment(tmp_path):
    deck = CASES / "twopole_45.sp"
    result = run_tool(deck, None, env={"SIGNOFF_NETLIST": str(NETLIST),
                                       "SIGNOFF_DIR": str(tmp_path)})
    values = printed(result)
    check_against_hand(deck, values["loop_gain_db"], 1e3 * values["loop_fc_khz"],
                       values["loop_pm"])
    assert (tmp_path / "loop_gain" / "loop.dat").is_file()


def test_reversed_feedback_is_unstable(tmp_path):
    result = run_tool(CASES / "twopole_positive.sp", tmp_path, "--netlist", str(NETLIST))
    assert result.returncode == 1, f"exit {result.returncode}:\n{result.stdout}{result.stderr}"
    assert result.stdout.startswith("loop unstable: positive feedback")
    assert "loop_pm" not in result.stdout


def test_ideal_current_driver(tmp_path):
    # G2 alone drives n2, so the voltage injection leaves v(n2) at exactly 0.
    deck = CASES / "twopole_60.sp"
    sweep = loop_gain.measure(deck, "twopole", "G2", 1, NETLIST, workdir=tmp_path)
    result = loop_gain.margins(sweep.frequency, sweep.loop)
    assert sweep.loop[0].real > 0.0
    check_against_hand(deck, result.dc_gain_db, result.crossover, result.phase_margin)


def test_break_on_the_load_side_is_an_error(tmp_path):
    result = run_tool(CASES / "twopole_60.sp", tmp_path, "--netlist", str(NETLIST),
                      "--instance", "X1", "--pin", "2")
    assert result.returncode == 2, f"exit {result.returncode}:\n{result.stdout}{result.stderr}"
    assert "never falls through 1" in result.stderr


def test_ngspice_failure_raises(tmp_path):
    deck = tmp_path / "floating.sp"
    deck.write_text((CASES / "twopole_60.sp").read_text().replace(
        ".end", "Rfloat fa fb 1k\n.end"))
    with pytest.raises(loop_gain.LoopError, match="ngspice failed"):
        loop_gain.measure(deck, "twopole", "X1", 0, NETLIST, workdir=tmp_path / "run")


# ---------------------------------------------------------------------------
# Margins on synthetic data
# ---------------------------------------------------------------------------
def synthetic(gain_knots, phase_knots):
    """Gain (dB) and phase (deg) piecewise linear in log f, 1 Hz to 1 MHz."""
    log_frequency = np.linspace(0.0, 6.0, 121)
    gain_db = np.interp(log_frequency, *zip(*gain_knots))
    phase = np.interp(log_frequency, *zip(*phase_knots))
    loop = 10.0 ** (gain_db / 20.0) * np.exp(1j * np.radians(phase))
    return 10.0 ** log_frequency, loop


# |T| falls through 1 at 100 Hz, rises at 1 kHz and falls again at 10 kHz
TWO_CROSSINGS = [(0.0, 40.0), (2.5, -10.0), (3.5, 10.0), (6.0, -40.0)]


@pytest.mark.parametrize("first, second", [(70.0, 40.0), (40.0, 70.0)])
def test_least_margin_of_two_crossings(first, second):
    phase = [(0.0, 0.0), (2.0, first - 180.0), (3.0, -125.0), (4.0, second - 180.0),
             (6.0, -170.0)]
    result = loop_gain.margins(*synthetic(TWO_CROSSINGS, phase))
    falling = [crossing for crossing in result.crossings if crossing.falling]
    assert [round(crossing.frequency) for crossing in falling] == [100, 10000]
    assert result.phase_margin == pytest.approx(40.0, abs=1e-6)
    assert result.crossover == pytest.approx(100.0 if first == 40.0 else 10000.0)
    assert result.stable


@pytest.mark.parametrize("margin, stable", [(-0.5, False), (0.5, True)])
def test_margin_about_zero(margin, stable):
    frequency, loop = synthetic([(0.0, 40.0), (6.0, -80.0)], [(0.0, 0.0), (2.0, margin - 180.0),
                                                              (6.0, margin - 180.0)])
    result = loop_gain.margins(frequency, loop)
    assert result.phase_margin == pytest.approx(margin, abs=1e-6)
    assert result.stable is stable
    assert (result.reason == "") is stable


def test_positive_feedback_has_no_margin():
    frequency, loop = synthetic([(0.0, 40.0), (6.0, -80.0)], [(0.0, 180.0), (6.0, 90.0)])
    result = loop_gain.margins(frequency, loop)
    assert not result.stable and result.phase_margin is None
    assert "positive feedback" in result.reason


def test_phase_step_too_sharp_to_unwrap():
    # the true margin is -90 degrees; unwrapped the short way it reads 270
    frequency, loop = synthetic([(0.0, 40.0), (6.0, -80.0)],
                                [(0.0, 0.0), (1.0, -60.0), (1.05, -260.0), (6.0, -270.0)])
    with pytest.raises(ValueError, match="too sharp to unwrap"):
        loop_gain.margins(frequency, loop)


def bad_data():
    frequency, loop = synthetic([(0.0, 40.0), (6.0, -80.0)], [(0.0, 0.0), (6.0, -120.0)])
    with_nan = loop.copy()
    with_nan[50] = complex("nan")
    return {
        "nan":           (frequency, with_nan),
        "one point":     (frequency[:1], loop[:1]),
        "unsorted":      (frequency[::-1], loop[::-1]),
        "never crosses": (frequency, synthetic([(0.0, 40.0), (6.0, 10.0)],
                                               [(0.0, 0.0), (6.0, -90.0)])[1]),
        "always below":  (frequency, synthetic([(0.0, -10.0), (6.0, -80.0)],
                                               [(0.0, 0.0), (6.0, -90.0)])[1]),
    }


@pytest.mark.parametrize("case", list(bad_data()))
def test_bad_data_raises(case):
    with pytest.raises(ValueError):
        loop_gain.margins(*bad_data()[case])


# ---------------------------------------------------------------------------
# Breaking the netlist
# ---------------------------------------------------------------------------
AMP = """\
* amp
.SUBCKT Amp in out vdd vss
XM1 mid in vss vss nfet_cell
XDRV mid in vdd
+ out vss inv_cell
R1 out vss 1k
XBAD w=1
YODD out vss
.ENDS Amp
"""


def test_break_on_a_continuation_line():
    text = loop_gain.break_pin(AMP, "amp", "xdrv", 3)
    assert text.startswith(AMP)
    copy = text[len(AMP):].strip().splitlines()
    assert copy[0] == ".SUBCKT Amp_loop in out vdd vss vac=0 iac=0"
    assert copy[2:5] == ["XDRV mid in vdd out_drv vss inv_cell",
                         "Vprobe out out_drv dc 0 ac {vac}",
                         "Iprobe 0 out_drv dc 0 ac {iac}"]
    assert "R1 out vss 1k" in copy
    assert copy[-1] == ".ends Amp_loop"


@pytest.mark.parametrize("subckt, instance, pin, message", [
    ("nosuch", "XDRV", 0, "subcircuit nosuch not found"),
    ("Amp",    "XNONE", 0, "instance XNONE not found"),
    ("Amp",    "XDRV", 5, "pin 5 of XDRV is out of range"),
    ("Amp",    "XDRV", -1, "pin -1 of XDRV is out of range"),
    ("Amp",    "XBAD", 0, "cannot parse instance line"),
    ("Amp",    "YODD", 0, "cannot parse instance line"),
])
def test_break_refused(subckt, instance, pin, message):
    with pytest.raises(ValueError, match=message):
        loop_gain.break_pin(AMP, subckt, instance, pin)


# ---------------------------------------------------------------------------
# Output file
# ---------------------------------------------------------------------------
NAMES = ["v(xv.n1)", "v(xv.n1_drv)", "v.xv.vprobe#branch", "v.xi.vprobe#branch"]
HEADER = " frequency " + " ".join(f"{name} {name}" for name in NAMES)
ROWS = [
    " 1.0e-01 4.9e-04 -1.6e-11 -9.9e-01 -1.6e-11 -2.4e-09 -4.9e-13 -4.9e-04 -9.9e-08",
    " 1.1e-01 4.9e-04 -1.8e-11 -9.9e-01 -1.8e-11 -2.4e-09 -5.5e-13 -4.9e-04 -1.1e-07",
    " 1.2e-01 4.9e-04 -2.0e-11 -9.9e-01 -2.0e-11 -2.4e-09 -6.2e-13 -4.9e-04 -1.2e-07",
]


def test_wrdata_read(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("\n".join([HEADER] + ROWS) + "\n")
    frequency, vectors = loop_gain.read_wrdata(path, NAMES)
    assert frequency[-1] == pytest.approx(0.12)
    assert vectors["v.xi.vprobe#branch"][0] == pytest.approx(-4.9e-04 - 9.9e-08j)


@pytest.mark.parametrize("garble", [
    lambda rows: rows[:-1] + [rows[-1][:30]],
    lambda rows: rows[:1] + [rows[1].replace("-9.9e-01", "nonsense")] + rows[2:],
    lambda rows: rows[:1] + [rows[1].replace("-9.9e-01", "nan")] + rows[2:],
    lambda rows: [],
])
def test_garbled_wrdata_raises(tmp_path, garble):
    path = tmp_path / "loop.dat"
    path.write_text("\n".join([HEADER] + garble(ROWS)) + "\n")
    with pytest.raises(ValueError):
        loop_gain.read_wrdata(path, NAMES)
