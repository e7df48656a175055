# ==========================================================================
# test_ptat_hand.py  hand analysis against the ptat_ref benches at tt
# ==========================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from slicebias.blocks import ptat
from slicebias.hand import ptat as hand_ptat

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "signoff/ptat.toml"
TOL_IOUT = 0.03
TOL_TC   = 0.03


def _length():
    text = (ROOT / "build" / "spice" / "ptat_ref.spice").read_text()
    match = re.search(r"sky130_fd_pr__res_high_po w=1\.41 l=([0-9.]+)", text)
    if not match:
        raise AssertionError("no R1 strip in build/spice/ptat_ref.spice")
    return float(match.group(1))


def _bench(bench):
    """Figures of `signoff sim` at tt on the schematic, with the command run."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--schematic", "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise AssertionError(f"{' '.join(command)} exited with {result.returncode}:\n"
                             f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return " ".join(command), result.stdout


@pytest.fixture(scope="module")
def built():
    result = subprocess.run([sys.executable, "-m", "slicebias.cli", "build", "ptat"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return _length()


def _values(text, bench, figure, condition):
    pattern = rf"^{bench} tt {condition}: .*\b{figure}=([-+0-9.eE]+)"
    values = [float(value) for value in re.findall(pattern, text, re.M)]
    if not values:
        raise AssertionError(f"no {figure} at tt {condition} in:\n{text}")
    return values


def test_output_current_at_27c_against_the_dc_bench(built):
    command, text = _bench("dc")
    predicted = hand_ptat.output_current(ptat.R1_WIDTH, built, 27.0, ptat.R1_SEGMENTS) * 1e6
    for vdd in ("3.0", "3.6"):
        measured = _values(text, "dc", "i_out", rf"temp=27 vdd={vdd}")[0]
        miss = abs(measured - predicted) / predicted
        assert miss < TOL_IOUT, (f"{command} at {vdd} V: I_out {measured:.4g} uA against "
                                 f"{predicted:.4g} uA from the hand analysis")


def test_temperature_ratio_against_the_temp_bench(built):
    command, text = _bench("temp")
    predicted = hand_ptat.output_current_ratio(ptat.R1_WIDTH, built, strips=ptat.R1_SEGMENTS)
    for vdd in ("3.0", "3.6"):
        measured = _values(text, "temp", "ratio", rf"vdd={vdd}")[0]
        miss = abs(measured - predicted) / predicted
        assert miss < TOL_TC, (f"{command} at {vdd} V: ratio {measured:.4g} against "
                               f"{predicted:.4g} from the hand analysis")


@pytest.mark.parametrize("measured, predicted", [(4.87 * 2, 4.87), (4.87 / 2, 4.87),
                                                 (1.0 / 1.70, 1.70)])
def test_tolerance_catches_a_factor_of_two_or_an_inverted_slope(measured, predicted):
    assert abs(measured - predicted) / predicted > max(TOL_IOUT, TOL_TC)
