# ==========================================================================
# test_rejection.py  hand figures of the supply rejection rows
# ==========================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from slicebias.analysis import rejection
from slicebias.config import read_config

ROOT    = Path(__file__).resolve().parent.parent
VARIANT = "cf_return_check"
TOL     = 0.25
GM      = 11e-6
CORNER  = 300e3


# ---------------------------------------------------------------------------
# T0 and the filter
# ---------------------------------------------------------------------------

def test_filter_corner_of_the_drawn_parts():
    rf, cf = rejection.filter_parts("tt")
    assert rf == pytest.approx(500e3, rel=0.01)
    assert cf == pytest.approx(1e-12, rel=0.01)
    assert rejection.filter_corner(rf, cf) == pytest.approx(1 / (2 * math.pi * rf * cf))


def test_high_passive_corner_lowers_the_filter_corner():
    nominal, low, high = rejection.corners()
    assert low == rejection.filter_corner(*rejection.filter_parts("hh"))
    assert high == rejection.filter_corner(*rejection.filter_parts("ll"))
    assert low < nominal < high


def test_gm_of_t0_from_gm_over_id():
    assert rejection.transconductance() == pytest.approx(2.29 * 4.87e-6)


def test_filter_gain_at_and_above_its_corner():
    assert rejection.filter_gain(CORNER, CORNER) == pytest.approx(1 / math.sqrt(2))
    assert rejection.filter_gain(10 * CORNER, CORNER) == pytest.approx(1 / math.hypot(1, 10))


def test_cf_to_vss_rises_towards_gm_above_the_corner():
    at_corner = rejection.cf_to_vss(CORNER, GM, CORNER)
    assert at_corner == pytest.approx(GM / math.sqrt(2))
    assert rejection.cf_to_vss(100 * CORNER, GM, CORNER) == pytest.approx(GM, rel=1e-4)
    assert rejection.cf_to_vss(0.1 * CORNER, GM, CORNER) < 0.1 * GM


def test_filter_divides_the_share_and_the_floor_adds():
    share = 0.1
    assert rejection.filtered(10 * CORNER, GM, CORNER, share) == pytest.approx(
        GM * share / math.hypot(1, 10))
    with_floor = rejection.filtered(10 * CORNER, GM, CORNER, share, floor=0.01, drain_cap=1e-14)
    assert with_floor == pytest.approx(GM * (share / math.hypot(1, 10) + 0.01)
                                       + 2 * math.pi * 10 * CORNER * 1e-14)
    assert rejection.unfiltered(10 * CORNER, GM, share) == pytest.approx(GM * share)


def test_cc_to_vdd_is_held_back_by_the_loop_below_its_crossover():
    low = rejection.cc_to_vdd(50e3, GM, 1e12, gm_ratio=2.0, crossover=500e3)
    high = rejection.cc_to_vdd(50e6, GM, 1e12, gm_ratio=2.0, crossover=500e3)
    assert low == pytest.approx(GM * 2.0 / math.hypot(1, 10), rel=1e-3)
    assert high == pytest.approx(GM * 2.0, rel=1e-3)


def test_vbias_floor():
    assert rejection.vbias_floor(10e-15, 20e-15, 0.5, 1e-12) == pytest.approx(0.02)


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def test_limit_is_the_geometric_mean():
    assert rejection.limit_between(1.0, 4.0) == pytest.approx(2.0)


def test_limit_refuses_a_fault_below_the_block():
    with pytest.raises(ValueError):
        rejection.limit_between(4.0, 1.0)


def test_limit_refuses_a_fault_equal_to_the_block():
    with pytest.raises(ValueError):
        rejection.limit_between(2.0, 2.0)


def test_one_figure_rounding():
    assert rejection.one_figure(1.918e-6) == pytest.approx(2e-6)
    assert rejection.one_figure(1.095e-6) == pytest.approx(1e-6)
    assert rejection.one_figure(1.49e-6) == pytest.approx(1e-6)
    assert rejection.one_figure(1.51e-6) == pytest.approx(2e-6)


def test_rows_carry_the_derived_limits():
    rows = {row["name"]: row for row in read_config(ROOT / "signoff" / "ptat.toml")["spec"]}
    for name, (block, fault, limit) in rejection.derivation().items():
        assert rows[name]["max"] == pytest.approx(limit * 1e9), name
        assert block < limit < fault, name


@pytest.mark.parametrize("call", [
    lambda: rejection.transconductance(gm_id="2.29"),
    lambda: rejection.transconductance(current=-1e-6),
    lambda: rejection.filter_corner(float("nan"), 1e-12),
    lambda: rejection.filter_gain(0.0, CORNER),
    lambda: rejection.cf_to_vss(None, GM, CORNER),
    lambda: rejection.filtered(1e6, GM, CORNER, -0.1),
    lambda: rejection.unfiltered(1e6, GM, True),
    lambda: rejection.vbias_floor(1e-15, 1e-15, 0.1, 0.0),
    lambda: rejection.one_figure(0.0),
    lambda: rejection.limit_between("1", 2.0),
])
def test_garbled_inputs_are_refused(call):
    with pytest.raises((TypeError, ValueError)):
        call()


# ---------------------------------------------------------------------------
# Hand figure against the bench
# ---------------------------------------------------------------------------

def _within(measured, predicted):
    return abs(measured / predicted - 1.0) <= TOL


def test_band_catches_a_factor_of_two():
    assert _within(1.0 + TOL - 0.01, 1.0)
    assert not _within(1.0 + TOL + 0.01, 1.0)
    assert not _within(1.0 - TOL - 0.01, 1.0)
    assert not _within(2.0, 1.0)
    assert not _within(0.5, 1.0)


def _cf_returned_to_vss(netlist):
    text = netlist.read_text()
    changed, count = re.subn(r"^XCF vbias vdd ", "XCF vbias vss ", text, flags=re.M)
    assert count == 1, f"no 'XCF vbias vdd' line in {netlist}"
    netlist.write_text(changed)


def test_a_netlist_without_the_cf_line_is_refused(tmp_path):
    netlist = tmp_path / "ptat_ref.spice"
    netlist.write_text(".subckt ptat_ref vdd vss pwr_on iout vbias\n.ends\n")
    with pytest.raises(AssertionError):
        _cf_returned_to_vss(netlist)


def test_cf_to_vss_against_the_bench():
    out = f"build/study/{VARIANT}"
    build = subprocess.run([sys.executable, "-m", "slicebias.cli", "build", "ptat", "--out", out],
                           cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stderr
    _cf_returned_to_vss(ROOT / out / "spice" / "ptat_ref.spice")

    command = ["signoff", "sim", "signoff/study.toml", "psrr", "-D", f"variant={VARIANT}",
               "--out", f"{out}/sim", "--corner", "tt"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode in (0, 1), result.stdout[-2000:] + result.stderr[-2000:]
    match = re.search(r"^psrr tt: .*\bi_per_v_300k=([-+0-9.eE]+)", result.stdout, re.M)
    assert match, f"no i_per_v_300k in the output of {' '.join(command)}:\n{result.stdout}"

    measured = float(match.group(1)) * 1e-9
    nominal, _, _ = rejection.corners()
    predicted = rejection.cf_to_vss(300e3, rejection.transconductance(), nominal)
    assert _within(measured, predicted), (
        f"{' '.join(command)}: {measured * 1e9:.0f} nA/V against {predicted * 1e9:.0f} by hand")
