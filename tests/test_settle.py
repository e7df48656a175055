# ==========================================================================
# test_settle.py  start-up settling and kick response measures
# ==========================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slicebias.analysis import loop_gain, settle
from slicebias.config import read_config
from spice_cases import deck_parameters

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "settle"

RAMP_END   = 10e-6                    # s
WINDOW_END = 110e-6                   # s
STEP       = 10e-9                    # s
NOMINAL    = 5e-6                     # A at 27 C

CROSSOVER      = 600e3                # Hz
TOL_MARGIN     = 0.5                  # degrees
TOL_CROSSOVER  = 0.02
TOL_OVERSHOOT  = 0.01
TOL_RING       = 0.01
HAND_STEP      = 0.1e-9               # s
HAND_SPAN      = 10e-6                # s after the kick

# proposed limits of the kick bench, for a crossover of 600 kHz
OVERSHOOT_LIMIT = 30.0                # percent
SETTLE_LIMIT    = 1.1                 # us

STARTUP_OUTPUT = re.compile(r"^t_settle = (\d+\.\d+)$")
KICK_OUTPUT    = re.compile(r"^(overshoot|settle_us) = (\d+\.\d+)$")


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def run_tool(*arguments, env=None):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    environment.update(env or {})
    command = [sys.executable, "-m", "slicebias.analysis.settle", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def write_wrdata(path, time, value):
    rows = [f" {t:.8e}  {v:.8e} " for t, v in zip(time, value)]
    path.write_text("\n".join(rows) + "\n")
    return path


def startup_printed(result):
    assert result.returncode == 0, f"exit {result.returncode}:\n{result.stdout}{result.stderr}"
    match = STARTUP_OUTPUT.match(result.stdout.strip())
    assert match and len(result.stdout.splitlines()) == 1, f"unexpected output:\n{result.stdout}"
    return float(match.group(1))


def kick_printed(result):
    assert result.returncode == 0, f"exit {result.returncode}:\n{result.stdout}{result.stderr}"
    lines = result.stdout.splitlines()
    found = [KICK_OUTPUT.match(line) for line in lines]
    assert all(found) and [match.group(1) for match in found] == ["overshoot", "settle_us"], (
        f"unexpected output:\n{result.stdout}")
    return {match.group(1): float(match.group(2)) for match in found}


def refused(result, *names):
    assert result.returncode == 2, f"exit {result.returncode}:\n{result.stdout}{result.stderr}"
    assert "error" in result.stderr
    for name in names:
        assert name not in result.stdout
    return result.stderr


def startup_time():
    return np.arange(0.0, WINDOW_END + STEP / 2, STEP)


def first_order(time, begin, tau, final=NOMINAL):
    return np.where(time < begin, 0.0, final * (1.0 - np.exp(-(time - begin) / tau)))


# ===========================================================================
# Start-up on synthetic waveforms
# ===========================================================================

def test_nominal_current():
    assert settle.nominal_current(27.0) == pytest.approx(5e-6, rel=1e-12)
    assert settle.nominal_current(-40.0) == pytest.approx(5e-6 * 233.15 / 300.15, rel=1e-12)
    assert settle.nominal_current(125.0, at_27c=1e-6) == pytest.approx(398.15 / 300.15e6)
    with pytest.raises(ValueError):
        settle.nominal_current(-300.0)


def test_first_order_step():
    time = startup_time()
    begin, tau = 2e-6, 5e-6
    current = first_order(time, begin, tau)
    tail = math.exp(-(time[-1] - begin) / tau)
    expected = begin + tau * math.log(1.0 / (0.1 * (1.0 - tail) + tail)) - RAMP_END
    result = settle.startup_settle(time, current, RAMP_END, 0.5 * NOMINAL)
    assert result == pytest.approx(expected, rel=1e-3)


def test_stuck_block_reads_the_window():
    time = startup_time()
    current = 7e-9 * (1.0 + 0.02 * np.sin(2 * np.pi * time / 7e-6))
    result = settle.startup_settle(time, current, RAMP_END, 0.5 * settle.nominal_current(-40.0))
    assert result == pytest.approx(WINDOW_END - RAMP_END, rel=1e-12)


def test_late_start():
    time = startup_time()
    begin, tau = 40e-6, 0.5e-6
    current = 7e-9 + first_order(time, begin, tau)
    result = settle.startup_settle(time, current, RAMP_END, 0.5 * NOMINAL)
    assert result == pytest.approx(begin + tau * math.log(10.0) - RAMP_END, rel=1e-3)
    assert 29e-6 < result < 32e-6


def test_last_exit_counts():
    # in the band from 10.8 us, out again from 16.25 us and back at 17.75 us
    knots = [(0.0, 0.0), (12e-6, 5e-6), (15e-6, 5e-6), (17e-6, 5.8e-6), (19e-6, 5e-6),
             (WINDOW_END, 5e-6)]
    time = startup_time()
    current = np.interp(time, *zip(*knots))
    result = settle.startup_settle(time, current, RAMP_END, 0.5 * NOMINAL)
    assert result == pytest.approx(7.75e-6, rel=1e-9)


def test_inside_the_band_at_the_ramp_end():
    time = startup_time()
    current = NOMINAL * (1.0 + 0.05 * np.sin(2 * np.pi * time / 3e-6))
    current[time < 9e-6] = 0.0
    current[-1] = NOMINAL
    assert settle.startup_settle(time, current, RAMP_END, 0.5 * NOMINAL) == 0.0


@pytest.mark.parametrize("scale, window", [(1.0 - 1e-6, True), (1.0 + 1e-6, False)])
def test_final_value_about_the_floor(tmp_path, scale, window):
    temp_c = 125.0
    floor = 0.5 * settle.nominal_current(temp_c)
    time = startup_time()
    begin, tau = 8e-6, 1e-6
    current = first_order(time, begin, tau, final=scale * floor)
    data = write_wrdata(tmp_path / "startup.dat", time, current)
    printed = startup_printed(run_tool("startup", "--data", data, "--ramp-end", RAMP_END,
                                       env={"SIGNOFF_TEMP": f"{temp_c:g}"}))
    if window:
        assert printed == pytest.approx(100.0, abs=1e-6)
    else:
        assert printed == pytest.approx((begin + tau * math.log(10.0) - RAMP_END) * 1e6,
                                        abs=1e-3)


def test_temperature_option_overrides_the_environment(tmp_path):
    # 1.3 uA is below the floor at -40 C (1.94 uA) and above it at -200 C (0.61 uA)
    time = startup_time()
    data = write_wrdata(tmp_path / "startup.dat", time, first_order(time, 8e-6, 1e-6, 1.3e-6))
    arguments = ("startup", "--data", data, "--ramp-end", RAMP_END)
    assert startup_printed(run_tool(*arguments, env={"SIGNOFF_TEMP": "-40"})) == pytest.approx(
        100.0, abs=1e-6)
    assert startup_printed(run_tool(*arguments, "--temp", "-200",
                                    env={"SIGNOFF_TEMP": "-40"})) < 1.0


def test_no_temperature_is_an_error(tmp_path):
    time = startup_time()
    data = write_wrdata(tmp_path / "startup.dat", time, first_order(time, 2e-6, 1e-6))
    stderr = refused(run_tool("startup", "--data", data, "--ramp-end", RAMP_END), "t_settle")
    assert "SIGNOFF_TEMP" in stderr
    refused(run_tool("startup", "--data", data, "--ramp-end", RAMP_END,
                     env={"SIGNOFF_TEMP": "hot"}), "t_settle")


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------
GOOD_ROWS = [f" {k * 1e-6:.8e}  {k * 1e-7:.8e} " for k in range(20)]

GARBLED = {
    "empty":          "",
    "blank":          "\n\n",
    "short row":      "\n".join(GOOD_ROWS[:5] + [" 5.0e-06"] + GOOD_ROWS[6:]),
    "long row":       "\n".join(GOOD_ROWS[:5] + [" 5.0e-06 5.0e-07 5.0e-06"] + GOOD_ROWS[6:]),
    "blank inside":   "\n".join(GOOD_ROWS[:5] + [""] + GOOD_ROWS[5:]),
    "header":         "\n".join([" time i(vout)"] + GOOD_ROWS),
    "text":           "\n".join(GOOD_ROWS[:5] + [" 5.0e-06 oops"] + GOOD_ROWS[6:]),
    "nan":            "\n".join(GOOD_ROWS[:5] + [" 5.0e-06 nan"] + GOOD_ROWS[6:]),
    "inf":            "\n".join(GOOD_ROWS[:5] + [" 5.0e-06 inf"] + GOOD_ROWS[6:]),
    "repeated time":  "\n".join(GOOD_ROWS[:6] + [GOOD_ROWS[5]] + GOOD_ROWS[6:]),
    "falling time":   "\n".join(GOOD_ROWS[::-1]),
    "one row":        GOOD_ROWS[0],
    "truncated":      "\n".join(GOOD_ROWS[:-1] + [GOOD_ROWS[-1][:14]]),
}


def test_wrdata_read(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("\n".join(GOOD_ROWS) + "\n")
    time, value = settle.read_wrdata(path)
    assert time[-1] == pytest.approx(19e-6) and value[-1] == pytest.approx(1.9e-6)


def test_wrdata_of_two_vectors(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n")
    time, first, second = settle.read_wrdata(path, columns=4)
    assert list(second) == [2.0, 2.5]
    path.write_text(" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.1 2.5\n")
    with pytest.raises(ValueError, match="not the same scale"):
        settle.read_wrdata(path, columns=4)


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_wrdata_raises(tmp_path, case):
    path = tmp_path / "startup.dat"
    path.write_text(GARBLED[case])
    with pytest.raises(ValueError):
        settle.read_wrdata(path)


@pytest.mark.parametrize("case", list(GARBLED) + ["missing"])
def test_garbled_startup_data_fails(tmp_path, case):
    path = tmp_path / "startup.dat"
    if case != "missing":
        path.write_text(GARBLED[case])
    refused(run_tool("startup", "--data", path, "--ramp-end", "1e-6", "--temp", "27"),
            "t_settle")


@pytest.mark.parametrize("ramp_end", ["200e-6", "-1e-6", "nan"])
def test_ramp_end_outside_the_window_fails(tmp_path, ramp_end):
    time = startup_time()
    data = write_wrdata(tmp_path / "startup.dat", time, first_order(time, 2e-6, 1e-6))
    refused(run_tool("startup", "--data", data, "--ramp-end", ramp_end, "--temp", "27"),
            "t_settle")


# ===========================================================================
# Kick on synthetic waveforms
# ===========================================================================

KICK_START = 2e-6                     # s
KICK_END   = 2.02e-6                  # s
BASELINE   = 1.2                      # V


def kick_time(end=12e-6):
    return np.arange(0.0, end + 1e-9, 1e-9)


def bumps(time, *swings, width=0.2e-6):
    """Baseline plus Gaussian swings given as (amplitude V, centre s)."""
    value = np.full(time.shape, BASELINE)
    for amplitude, centre in swings:
        value += amplitude * np.exp(-((time - centre) / width) ** 2)
    return value


def test_first_order_decay_has_no_overshoot():
    time = kick_time()
    tau = 0.5e-6
    rise = np.clip((time - KICK_START) / (KICK_END - KICK_START), 0.0, 1.0)
    decay = np.exp(-np.clip(time - KICK_END, 0.0, None) / tau)
    result = settle.kick_response(time, BASELINE + 2e-3 * rise * decay, KICK_START, KICK_END)
    assert result.overshoot == 0.0 and result.opposite == 0.0
    assert result.first == pytest.approx(2e-3)
    assert result.baseline == pytest.approx(BASELINE, abs=1e-12)
    assert result.settle == pytest.approx(tau * math.log(20.0), rel=1e-4)


@pytest.mark.parametrize("swings, first, overshoot", [
    (((0.5e-3, 3e-6), (-1e-3, 4.5e-6), (0.3e-3, 6e-6)), -1e-3, 30.0),
    (((-1e-3, 3e-6), (0.5e-3, 4.5e-6), (-0.3e-3, 6e-6)), -1e-3, 50.0),
    (((1e-3, 3e-6), (-0.4e-3, 4.5e-6), (-0.6e-3, 6e-6)), 1e-3, 60.0),
])
def test_largest_swing_is_the_first(swings, first, overshoot):
    time = kick_time()
    result = settle.kick_response(time, bumps(time, *swings), KICK_START, KICK_END)
    assert result.first == pytest.approx(first, rel=1e-6)
    assert result.overshoot == pytest.approx(overshoot, rel=1e-6)

    # last exit on the falling side of the last swing
    amplitude, centre = swings[-1]
    exit_time = centre + 0.2e-6 * math.sqrt(math.log(abs(amplitude) / (0.05 * abs(first))))
    assert result.settle == pytest.approx(exit_time - KICK_END, rel=1e-4)


def ring(time, decay):
    after = np.clip(time - KICK_START, 0.0, None)
    return BASELINE + 1e-3 * np.sin(2 * np.pi * after / 1e-6) * np.exp(-after / decay)


@pytest.mark.parametrize("end, decay", [
    (12.25e-6, 20e-6),                # still out of the band at the end
    (12e-6, 1e9),                     # undamped, the end on a zero crossing
    (7.3e-6, 1.2e-6),                 # just in the band, for a short time
])
def test_unsettled_kick_fails(tmp_path, end, decay):
    time = kick_time(end)
    with pytest.raises(ValueError, match="not settled"):
        settle.kick_response(time, ring(time, decay), KICK_START, KICK_END)
    data = write_wrdata(tmp_path / "kick.dat", time, ring(time, decay))
    stderr = refused(run_tool("kick", "--data", data, "--kick-start", KICK_START,
                              "--kick-end", KICK_END), "overshoot", "settle_us")
    assert "not settled" in stderr


def test_settled_ring():
    time = kick_time(14e-6)
    result = settle.kick_response(time, ring(time, 1.2e-6), KICK_START, KICK_END)
    assert result.overshoot == pytest.approx(100 * math.exp(-0.5e-6 / 1.2e-6), rel=1e-3)
    assert 3e-6 < result.settle < 4e-6


@pytest.mark.parametrize("baseline, swing, passes", [
    (0.0, 0.5e-6, False),
    (1.2, 10e-6, False),
    (0.0, 15e-6, False),
    (12.0, 100e-6, False),
    (1.2, 30e-6, True),
])
def test_swing_in_the_noise_fails(baseline, swing, passes):
    time = kick_time()
    value = bumps(time, (swing, 3e-6)) - BASELINE + baseline
    if passes:
        assert settle.kick_response(time, value, KICK_START, KICK_END).first == pytest.approx(
            swing, rel=1e-6)
    else:
        with pytest.raises(ValueError, match="noise"):
            settle.kick_response(time, value, KICK_START, KICK_END)


def test_drifting_baseline_fails():
    time = kick_time()
    value = bumps(time, (1e-3, 3e-6)) + 200.0 * time
    with pytest.raises(ValueError, match="before the kick"):
        settle.kick_response(time, value, KICK_START, KICK_END)


@pytest.mark.parametrize("start, end", [(0.0, 1e-6), (3e-6, 2e-6), (2e-6, 20e-6)])
def test_kick_outside_the_window_fails(start, end):
    time = kick_time()
    with pytest.raises(ValueError):
        settle.kick_response(time, bumps(time, (1e-3, 3e-6)), start, end)


@pytest.mark.parametrize("case", ["missing", "header", "text", "repeated time"])
def test_garbled_kick_data_fails(tmp_path, case):
    path = tmp_path / "kick.dat"
    if case != "missing":
        path.write_text(GARBLED[case])
    refused(run_tool("kick", "--data", path, "--kick-start", "2e-6", "--kick-end", "3e-6"),
            "overshoot", "settle_us")


# ===========================================================================
# Kick on two-pole loops in ngspice
# ===========================================================================

def open_loop(p):
    """(dc gain, pole 1, pole 2 in rad/s, crossover Hz, phase margin deg) of a deck."""
    gain = p["gm1"] * p["r1"] * p["gm2"] * p["r2"]
    pole1 = 1.0 / (p["r1"] * p["c1"])
    pole2 = 1.0 / (p["r2"] * p["c2"])

    # |T| = 1 as a quadratic in w^2
    a = 1.0 / (pole1 * pole2) ** 2
    b = 1.0 / pole1 ** 2 + 1.0 / pole2 ** 2
    c = 1.0 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a))
    margin = 180.0 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    return gain, pole1, pole2, crossover / (2.0 * math.pi), margin


def hand_kick(p):
    """(zeta, ring ratio, overshoot percent) of the kicked output.

    Seen at out, the kick's charge q gives (q / C2) (s + p1) / ((s + p1)(s + p2)
    + A0 p1 p2). The kick's own step is the first swing, not a ring peak, so the
    opposite swing over the first is well above exp(-zeta pi / sqrt(1 - zeta^2)).
    That textbook ratio holds between successive ring peaks from the opposite
    swing on.
    """
    gain, pole1, pole2, _, _ = open_loop(p)

    # closed-loop poles
    sigma = (pole1 + pole2) / 2.0
    natural = math.sqrt((1.0 + gain) * pole1 * pole2)
    damped = math.sqrt(natural ** 2 - sigma ** 2)
    pole = complex(-sigma, damped)
    zeta = sigma / natural
    ratio = math.exp(-zeta * math.pi / math.sqrt(1.0 - zeta ** 2))

    # trapezoid kick as four ramps, each ramp's response in closed form
    residue = (pole + pole1) / (p["c2"] * 2j * damped)

    def ramp_response(t):
        t = np.clip(t, 0.0, None)
        return 2.0 * np.real(residue / pole * ((np.exp(pole * t) - 1.0) / pole - t))

    edge, width = p["tedge"], p["twidth"]
    t = np.arange(0.0, HAND_SPAN, HAND_STEP)
    v = p["ikick"] / edge * (ramp_response(t) - ramp_response(t - edge)
                             - ramp_response(t - edge - width)
                             + ramp_response(t - 2 * edge - width))
    k = int(np.argmax(np.abs(v)))
    opposite = max(0.0, float((-np.sign(v[k]) * v[k + 1:]).max()))
    return zeta, ratio, 100.0 * opposite / abs(v[k])


def kick_window(p):
    return p["tkick"], p["tkick"] + 2 * p["tedge"] + p["twidth"]


def run_deck(deck, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice not found on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    log = result.stdout + result.stderr
    problems = loop_gain.failures(log, "twopole")
    if result.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed on {deck.name}, exit {result.returncode}:\n"
                           + "\n".join(problems[:10]))
    return folder / "kick.dat"


@pytest.fixture(scope="module")
def loops(tmp_path_factory):
    found = {}
    for margin in (60, 45):
        deck = CASES / f"kick_{margin}.sp"
        p = deck_parameters(deck)
        data = run_deck(deck, tmp_path_factory.mktemp(f"kick_{margin}"))
        start, end = kick_window(p)
        printed = kick_printed(run_tool("kick", "--data", data, "--kick-start", f"{start:.9g}",
                                        "--kick-end", f"{end:.9g}"))
        found[margin] = (p, data, printed)
    return found


@pytest.mark.parametrize("margin", [60, 45])
def test_deck_margin_and_crossover(margin):
    _, _, _, crossover, phase_margin = open_loop(deck_parameters(CASES / f"kick_{margin}.sp"))
    assert abs(phase_margin - margin) <= TOL_MARGIN
    assert abs(crossover / CROSSOVER - 1.0) <= TOL_CROSSOVER


@pytest.mark.parametrize("margin", [60, 45])
def test_overshoot_against_closed_loop_poles(loops, margin):
    p, _, printed = loops[margin]
    _, _, overshoot = hand_kick(p)
    assert abs(printed["overshoot"] / overshoot - 1.0) <= TOL_OVERSHOOT, (
        f"{margin} degrees: overshoot {printed['overshoot']:.4f}% against hand "
        f"{overshoot:.4f}%")


@pytest.mark.parametrize("margin", [60, 45])
def test_ring_follows_the_closed_loop_damping(loops, margin):
    p, data, _ = loops[margin]
    zeta, ratio, _ = hand_kick(p)
    time, value = settle.read_wrdata(data)
    start, end = kick_window(p)
    result = settle.kick_response(time, value, start, end)

    # the opposite swing against the next ring peak
    sign = math.copysign(1.0, result.first)
    deviation = sign * (value - result.baseline)
    later = time > result.first_time
    k = int(np.argmin(np.where(later, deviation, np.inf)))
    peak = deviation[k + 1:].max()
    assert abs(peak / result.opposite / ratio - 1.0) <= TOL_RING, (
        f"{margin} degrees, zeta {zeta:.4f}: ring ratio {peak / result.opposite:.5f} "
        f"against {ratio:.5f}")


def test_proposed_limits_split_the_loops(loops):
    good, poor = loops[60][2], loops[45][2]
    assert good["overshoot"] < OVERSHOOT_LIMIT < poor["overshoot"]
    assert good["settle_us"] < SETTLE_LIMIT < poor["settle_us"]


# ---------------------------------------------------------------------------
# Limits of the ptat_ref kick rows
# ---------------------------------------------------------------------------

def step_limits():
    rows = {row["name"]: row for row in read_config(ROOT / "signoff" / "ptat.toml")["spec"]}
    return rows["step_overshoot"]["max"], rows["step_settle"]["max"]


@pytest.fixture(scope="module")
def dominant_loops(tmp_path_factory):
    found = {}
    for margin in (60, 45):
        deck = CASES / f"kick_{margin}_dominant.sp"
        p = deck_parameters(deck)
        data = run_deck(deck, tmp_path_factory.mktemp(f"dominant_{margin}"))
        start, end = kick_window(p)
        found[margin] = kick_printed(run_tool("kick", "--data", data, "--kick-start",
                                              f"{start:.9g}", "--kick-end", f"{end:.9g}"))
        found[margin]["ratio"] = hand_kick(p)[1]
    return found


@pytest.mark.parametrize("margin", [60, 45])
def test_dominant_node_swing_follows_the_closed_loop_damping(dominant_loops, margin):
    printed = dominant_loops[margin]
    expected = 100.0 * printed["ratio"]
    assert abs(printed["overshoot"] / expected - 1.0) < 0.02, (
        f"{margin} degrees: {printed['overshoot']:.4f}% against {expected:.4f}%")


def test_step_rows_split_the_dominant_node_loops(dominant_loops):
    overshoot, settle_us = step_limits()
    good, poor = dominant_loops[60], dominant_loops[45]
    assert good["overshoot"] < overshoot < poor["overshoot"]
    assert good["settle_us"] < settle_us < poor["settle_us"]
