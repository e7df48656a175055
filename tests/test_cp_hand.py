# ==========================================================================
# test_cp_hand.py  hand figures of cp_core against ngspice
# ==========================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from slicebias.blocks import cp, ptat
from slicebias.hand import cp as hand_cp

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "cp_hand"
CONFIG = "signoff/cp.toml"
VDD    = 3.0
MIDDLE = 1.35                         # the decks' out, middle of 0.7 V to 2.0 V

# The hand model is a square law with a slope factor and leaves out DIBL,
# velocity saturation and the junction and wiring capacitance, which moved
# each figure by up to 15% in the design checks. 30% holds that with room
# and still fails a figure that is half or twice the simulated one, or one
# whose sign is swapped.
TOLERANCE = 0.30

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def check_close(measured, predicted, what, tolerance=TOLERANCE):
    miss = abs(measured - predicted) / abs(predicted)
    assert miss <= tolerance, (f"{what}: simulated {measured:.4g} against {predicted:.4g} "
                               f"by hand, {100 * miss:.1f}% off, limit {100 * tolerance:g}%")


def figures(text, names):
    """{name: value} of 'name = number' lines; every name must be there once
    with a finite number."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (.*)$", text, re.M)
        if not found:
            raise ValueError(f"no {name} in the simulator output")
        if len(found) > 1:
            raise ValueError(f"{name} printed {len(found)} times")
        text_value = found[0].strip()
        if not re.fullmatch(NUMBER, text_value):
            raise ValueError(f"{name} is not a number: {text_value!r}")
        value = float(text_value)
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {text_value!r}")
        values[name] = value
    return values


def run_deck(deck, folder, names):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice not found on PATH")
    if not deck.is_file():
        raise RuntimeError(f"no deck {deck}")

    # kit settings and the project as a source path, as the sign-off runs
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
                                       f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=120, env=environment)
    (folder / f"{deck.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck.name}:\n"
                           f"{result.stderr[-2000:]}")
    return figures(result.stdout, names)


def bench_figures(text, bench, condition):
    match = re.search(rf"^{bench} tt {condition}: (.*)$", text, re.M)
    if not match:
        raise ValueError(f"no {bench} line at tt {condition} in:\n{text[-2000:]}")
    return {name: float(value) for name, value in re.findall(rf"(\w+)=({NUMBER})", match.group(1))}


def strip_length():
    text = (ROOT / "build" / "spice" / "ptat_ref.spice").read_text()
    match = re.search(r"sky130_fd_pr__res_high_po w=1\.41 l=([0-9.]+)", text)
    if not match:
        raise AssertionError("no R1 strip in build/spice/ptat_ref.spice")
    return float(match.group(1))


def outcome(result):
    # Fail inside the test body; a failure raised in a fixture reports as an error.
    if isinstance(result, Exception):
        pytest.fail(f"simulation failed: {result}")
    return result


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def length():
    result = subprocess.run([sys.executable, "-m", "slicebias.cli", "build", "cp"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return strip_length()


@pytest.fixture(scope="module")
def dc_bench(length):
    command = ["signoff", "sim", CONFIG, "dc", "--corner", "tt", "--samples", "0",
               "--at", "temp=27", "--at", f"vdd={VDD}"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            raise RuntimeError(f"{' '.join(command)} exited with {result.returncode}:\n"
                               f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return bench_figures(result.stdout, "dc", rf"temp=27(?:\.0)? vdd={VDD}")
    except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        return error


@pytest.fixture(scope="module")
def decks(length, tmp_path_factory):
    wanted = {
        "source": ("vsg", "i_unit", "vsd", "vdsat", "edge"),
        "switch": ("up_drop", "dn_drop", "i_up", "i_dn"),
        "vbias":  ("i_dn", "vbias_load", "mirror", "pole"),
        "tail":   ("tail", "p_tail", "unit"),
    }
    results = {}
    for name, names in wanted.items():
        try:
            results[name] = run_deck(CASES / f"{name}.sp", tmp_path_factory.mktemp(name), names)
        except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
            results[name] = error
    return results


# ---------------------------------------------------------------------------
# Currents and charge against the dc bench
# ---------------------------------------------------------------------------
def test_pump_current_against_the_dc_bench(length, dc_bench):
    measured = outcome(dc_bench)["i_up"] * 1e-6
    check_close(measured, hand_cp.pump_current(27.0, hand_cp.TYPICAL, length), "I_cp, tt, 27 C")


def test_lone_pulse_charge_against_the_dc_bench(length, dc_bench):
    measured = outcome(dc_bench)["i_up"] * 1e-6 * hand_cp.PULSE_WIDTH
    check_close(measured, hand_cp.pulse_charge(27.0, hand_cp.TYPICAL, length),
                "charge of a lone 5 ns UP pulse")


# ---------------------------------------------------------------------------
# UP source and switches
# ---------------------------------------------------------------------------
def test_source_gate_voltage_at_ss_125c(length, decks):
    measured = outcome(decks["source"])
    check_close(measured["i_unit"], hand_cp.unit_current(125.0, hand_cp.SLOW, length),
                "unit current, ss, 125 C")
    check_close(measured["vsg"], hand_cp.source_gate_voltage(125.0, hand_cp.SLOW, length),
                "Vsg of MU, ss, 125 C")


def test_headroom_at_ss_125c(length, decks):
    measured = outcome(decks["source"])
    predicted = VDD - hand_cp.range_top(VDD, 125.0, hand_cp.SLOW, length)
    check_close(VDD - measured["edge"], predicted, "VDD - top of the range, ss, 125 C")
    check_close(measured["vdsat"], hand_cp.source_saturation_voltage(125.0, hand_cp.SLOW, length),
                "Vds,sat of MU, ss, 125 C")


def test_switch_drops_at_the_middle_of_the_range(length, decks):
    measured = outcome(decks["switch"])
    check_close(measured["up_drop"], hand_cp.up_switch_drop(MIDDLE, VDD, 27.0, hand_cp.TYPICAL,
                                                            length), "SU1 drop")
    check_close(measured["dn_drop"], hand_cp.dn_switch_drop(MIDDLE, VDD, 27.0, hand_cp.TYPICAL,
                                                            length), "SD1 drop")


# ---------------------------------------------------------------------------
# vbias load, DN mirror and buffer
# ---------------------------------------------------------------------------
def test_vbias_load(decks):
    measured = outcome(decks["vbias"])
    check_close(measured["vbias_load"], hand_cp.vbias_load(), "gate load on vbias")
    assert hand_cp.vbias_load() < hand_cp.VBIAS_LOAD_LIMIT


def test_dn_mirror_pole(length, decks):
    measured = outcome(decks["vbias"])
    check_close(measured["mirror"], 1.0, "DN mirror ratio at 1 kHz")
    check_close(measured["pole"], hand_cp.dn_mirror_pole(27.0, hand_cp.TYPICAL, length),
                "DN mirror pole")


def test_buffer_tail_current(length, decks):
    measured = outcome(decks["tail"])
    predicted = hand_cp.buffer_tail_current(125.0, hand_cp.TYPICAL, length)
    check_close(measured["tail"], predicted, "NT tail current, tt, 125 C")
    check_close(measured["p_tail"], predicted, "PT tail current, tt, 125 C")
    assert predicted > hand_cp.buffer_least_current(125.0, hand_cp.TYPICAL, length)


# ---------------------------------------------------------------------------
# Hand figures against the block
# ---------------------------------------------------------------------------
def test_sizes_match_the_blocks():
    assert (hand_cp.SOURCE_W, hand_cp.SOURCE_L) == (ptat.MIRROR_W, ptat.MIRROR_L)
    assert (hand_cp.R1_WIDTH, hand_cp.R1_STRIPS) == (ptat.R1_WIDTH, ptat.R1_SEGMENTS)
    tails = [line for line in cp.cp_core().full_netlist().splitlines()
             if line.startswith("XNT_")]
    assert len(tails) == hand_cp.TAIL_UNITS


def test_table_rows():
    rows = hand_cp.table()
    assert all(len(row) == 4 and math.isfinite(row[1]) and row[1] > 0 for row in rows)
    text = hand_cp.markdown(rows)
    assert text.count("\n") == len(rows) + 1


# ---------------------------------------------------------------------------
# The checks themselves
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("scale", [1.0 + TOLERANCE + 0.01, 1.0 - TOLERANCE - 0.01, 2.0, 0.5, -1.0])
def test_a_miss_past_the_tolerance_fails(scale):
    with pytest.raises(AssertionError, match="off, limit"):
        check_close(19.4e-6 * scale, 19.4e-6, "I_cp")


@pytest.mark.parametrize("scale", [1.0 + TOLERANCE - 0.01, 1.0 - TOLERANCE + 0.01])
def test_a_miss_inside_the_tolerance_passes(scale):
    check_close(19.4e-6 * scale, 19.4e-6, "I_cp")


@pytest.mark.parametrize("text, problem", [
    ("", "no vsg"),
    ("vsg = \n", "not a number"),
    ("vsg = 1.8V\n", "not a number"),
    ("vsg = nan\n", "not a number"),
    ("vsg = inf\n", "not a number"),
    ("vsg = 1e999\n", "not finite"),
    ("vsg = 1.8\nvsg = 1.9\n", "printed 2 times"),
    ("Error: measure  vsg  when(WHEN) : out of interval\nvsg = \n", "not a number"),
])
def test_missing_or_garbled_output_fails(text, problem):
    with pytest.raises(ValueError, match=problem):
        figures(text, ["vsg"])


def test_a_failed_simulation_fails_the_test(tmp_path):
    failed = {}
    try:
        run_deck(tmp_path / "absent.sp", tmp_path, ["vsg"])
    except RuntimeError as error:
        failed["source"] = error
    with pytest.raises(pytest.fail.Exception, match="simulation failed"):
        outcome(failed["source"])


def test_a_deck_that_prints_nothing_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* empty.sp  deck with no figures\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ValueError, match="no vsg"):
        run_deck(deck, tmp_path, ["vsg"])
