# ==========================================================================
# test_mc.py  mismatch spread report on cases and a copied run
# ==========================================================================

import csv
import math
import struct
from pathlib import Path

import pytest

from slicebias import cli
from slicebias.analysis import mc

ROOT    = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "mc" / "run" / "spec"
PNG     = b"\x89PNG\r\n\x1a\n"


def write_samples(folder, values, point="tt"):
    for seed, value in enumerate(values, start=1):
        sample = folder / f"{point}_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"No. of Data Rows : 1\ni_out = {value}\n"
                                        f"i_vdd = 19.2497\n")
    return folder


def samples(values):
    return [mc.Sample(seed, value) for seed, value in enumerate(values, start=1)]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_hand_calculation(tmp_path):
    # 4.8 4.9 5.0 5.1 5.7: mean 25.5 / 5 = 5.1, deviations -0.3 -0.2 -0.1 0 +0.6
    # squares 0.09 + 0.04 + 0.01 + 0 + 0.36 = 0.50, over n - 1 = 4 gives 0.125
    # sigma = sqrt(0.125) = 0.353553 (over n it would be 0.316228)
    # sigma/mean = 0.353553 / 5.1 = 0.0693242, 3 sigma = 20.797% of the mean
    # worst 5.7 at seed 5, 0.6 / 0.353553 = +1.69706 sigma
    folder = write_samples(tmp_path / "dc", [4.8, 4.9, 5.0, 5.1, 5.7])
    result = mc.spread(mc.read_samples(folder, "tt", "i_out", 5), "tt", "i_out")
    assert result.mean == pytest.approx(5.1, rel=1e-12)
    assert result.sigma == pytest.approx(0.3535534, rel=1e-6)
    assert result.ratio == pytest.approx(0.0693242, rel=1e-6)
    assert result.spread == pytest.approx(20.7973, rel=1e-5)
    assert result.status == "missed"
    assert result.least == mc.Sample(1, 4.8) and result.greatest == mc.Sample(5, 5.7)
    assert result.worst == mc.Sample(5, 5.7)
    assert result.sigmas(result.worst) == pytest.approx(1.69706, rel=1e-5)


def test_signoff_three_samples():
    # signoff printed 0.0193113 for these three samples
    result = mc.spread(samples([4.80499, 4.89922, 4.99422]), "tt", "i_out")
    assert result.ratio == pytest.approx(0.0193113, rel=5e-6)


@pytest.mark.parametrize("spread, status", [(8.001, "missed"), (7.999, "met")])
def test_spread_against_the_limit(spread, status):
    # two samples at mean +/- sigma / sqrt(2) have exactly that sigma
    mean = 4.87
    offset = spread / 300.0 * mean / math.sqrt(2.0)
    result = mc.spread(samples([mean - offset, mean + offset]), "tt", "i_out")
    assert result.spread == pytest.approx(spread, rel=1e-9)
    assert result.status == status


@pytest.mark.parametrize("values, seed, side", [
    ([5.0, 4.7, 5.1, 5.6], 4, 1),             # far above, last
    ([5.6, 5.1, 4.7, 5.0], 1, 1),             # far above, first
    ([5.0, 5.4, 5.1, 4.5], 4, -1),            # far below, last
    ([4.5, 5.1, 5.4, 5.0], 1, -1),            # far below, first
])
def test_worst_sample(values, seed, side):
    result = mc.spread(samples(values), "tt", "i_out")
    assert result.worst.seed == seed
    assert math.copysign(1.0, result.sigmas(result.worst)) == side


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_missing_sample_fails(tmp_path):
    folder = write_samples(tmp_path / "dc", [4.8, 4.9, 5.0, 5.1])
    with pytest.raises(mc.SampleError, match=r"1 of 5 samples .* missing \(seed 5\)"):
        mc.read_samples(folder, "tt", "i_out", 5)
    (folder / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(mc.SampleError, match="sample 2 has no run.log"):
        mc.read_samples(folder, "tt", "i_out", 4)
    with pytest.raises(mc.SampleError, match="not found"):
        mc.read_samples(tmp_path / "none", "tt", "i_out", 4)


def test_extra_sample_fails(tmp_path):
    folder = write_samples(tmp_path / "dc", [4.8, 4.9, 5.0, 5.1, 5.2, 5.3])
    with pytest.raises(mc.SampleError, match="tt_sample_6: not one of the samples 1 to 5"):
        mc.read_samples(folder, "tt", "i_out", 5)


@pytest.mark.parametrize("text, message", [
    ("i_out = 4.8x\n", "not a number"),
    ("i_out = nan\n", "not a number"),
    ("i_out =\n", "not a number"),
    ("i_out = 1e999\n", "not finite"),
    ("i_vdd = 19.2\n", "no line 'i_out = ...'"),
    ("i_out_ua = 4.8\n", "no line 'i_out = ...'"),
    ("i_out = 4.8\ni_out = 4.9\n", "printed 2 times"),
    # a failed gmin step before the value: signoff voids such a run
    ("Error: 2.61124e+269, 2 out of range for ^\n    in line b.xdut.x39.x0.brbody\n"
     "i_out = 4.77774\n", "ngspice error"),
    ("error: singular matrix\ni_out = 4.8\n", "ngspice error"),
])
def test_garbled_log_fails(tmp_path, text, message):
    folder = write_samples(tmp_path / "dc", [4.8, 4.9, 5.0])
    (folder / "tt_sample_3" / "run.log").write_text(text)
    with pytest.raises(mc.SampleError, match=message):
        mc.read_samples(folder, "tt", "i_out", 3)


@pytest.mark.parametrize("count", [1, 0, -3])
def test_fewer_than_two_samples_fail(tmp_path, count):
    folder = write_samples(tmp_path / "dc", [4.8])
    with pytest.raises(mc.SampleError, match="2 or more"):
        mc.read_samples(folder, "tt", "i_out", count)
    with pytest.raises(mc.SampleError, match="2 or more"):
        mc.spread(samples([4.8]), "tt", "i_out")


def test_refusal_on_the_command_line(tmp_path, capsys):
    folder = write_samples(tmp_path / "dc", [4.8, 4.9])
    assert mc.main([str(folder), "--point", "tt", "--figure", "i_out", "--samples", "3"]) == 1
    assert "mc: " in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Copied run
# ---------------------------------------------------------------------------

def test_agrees_with_signoff():
    with (FIXTURE / "values.csv").open(newline="") as handle:
        row, = [record for record in csv.DictReader(handle) if record["row"] == "mc_spread"]
    result = mc.spread(mc.read_samples(FIXTURE / "dc", "tt", "i_out", 40), "tt", "i_out")
    assert result.count == 40
    assert result.ratio == pytest.approx(float(row["value"]), rel=1e-6)


def test_report_and_histogram(tmp_path, capsys):
    png, report = tmp_path / "mc" / "ptat_ref_dc.png", tmp_path / "mc" / "ptat_ref_dc.md"
    command = "make mc CONFIG=ptat N=40"
    status = mc.main([str(FIXTURE / "dc"), "--point", "tt", "--figure", "i_out", "--samples",
                      "40", "--unit", "uA", "--png", str(png), "--report", str(report),
                      "--command", command])
    assert status == 0
    printed = {name.strip(): value for name, value in
               (line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())}
    assert printed["sigma/mean"] == "0.0218427" and printed["status"] == "met"

    data = png.read_bytes()
    width, height = struct.unpack(">II", data[16:24])
    assert data[:8] == PNG and (width, height) == (640, 400)
    assert 5_000 < len(data) < 60_000
    text = report.read_text()
    assert f"`{command}`" in text and "40 mismatch samples at tt" in text
    assert "(ptat_ref_dc.png)" in text


def test_plan_of_the_reports(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["plan", "signoff/ptat.toml", "mc-reports"]) == 0
    line = "dc i_out build/signoff/ptat.sim.dc/spec/dc ptat_ref_dc 8 uA\n"
    out = capsys.readouterr()
    assert out.out == line
    assert "mc_spread_cold, mc_spread_hot share the bench and figure" in out.err
    assert cli.main(["plan", "signoff/prim.toml", "mc-reports"]) == 0
    out = capsys.readouterr()
    assert out.out == "" and "no spread report" in out.err
