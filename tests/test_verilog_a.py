# ==========================================================================
# test_verilog_a.py  Verilog-A model of ptat_ref against the extracted block
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from slicebias.blocks import ptat
from slicebias.hand import kit as hand_kit
from slicebias.hand import ptat as hand_ptat
from slicebias.verify import proof
from slicebias.views import verilog_a

ROOT        = Path(__file__).resolve().parent.parent
SOURCE      = ROOT / "va" / "ptat_ref.va"
CONFIG      = "signoff/model.toml"
VBIAS_TEMPS = (-40, 35, 125)
VBIAS_BAND  = 0.010           # V, at tt


def _defaults():
    return verilog_a.parameters(SOURCE.read_text())


# ---------------------------------------------------------------------------
# Defaults against the hand analysis and the drawn R1
# ---------------------------------------------------------------------------

def test_excess_defaults_are_the_hand_fit():
    defaults = _defaults()
    for name, value in verilog_a.excess().items():
        assert defaults[name] == pytest.approx(value, rel=1e-6), name


def test_r1_defaults_are_the_kit_and_the_drawn_size():
    defaults = _defaults()
    length = round(hand_ptat.centred_strip_length(5e-6, ptat.R1_WIDTH, strips=ptat.R1_SEGMENTS), 2)
    assert defaults["ratio"] == hand_ptat.DESIGN_RATIO
    assert defaults["strips"] == ptat.R1_SEGMENTS
    assert defaults["width"] == ptat.R1_WIDTH
    assert defaults["length"] == length
    assert defaults["rhead_ps"] == hand_kit.HEAD_SHEET
    assert defaults["head_dw"] == hand_kit.HEAD_WIDTH_ADD
    assert defaults["body_dl"] == hand_kit.BODY_LENGTH_ADD
    assert defaults["body_dw"] == hand_kit.BODY_WIDTH_BIAS
    assert defaults["tc1"] == hand_kit.BODY_TC1
    assert defaults["tc2"] == hand_kit.BODY_TC2
    assert defaults["tnom_r"] == hand_kit.BODY_TNOM_C
    for res, sheet, head in (("nom", "rsh_nom", None), ("high", "rsh_high", "head_high"),
                             ("low", "rsh_low", "head_low")):
        assert defaults[sheet] == hand_kit.RES_CORNERS[res][0]
        if head:
            assert defaults[head] == hand_kit.RES_CORNERS[res][1]


def test_plain_formula_is_a_one_and_rho_zero():
    # with a = 1 and rho = 0 the model is VT ln 8 / R1(T); the hand fit's
    # a sits above 1 and rho is positive, both by the PNP's excess
    defaults = _defaults()
    assert 1.0 < defaults["a0"] < 1.1
    assert 0.0 < defaults["rho0"] < 0.1 * hand_ptat.r1_resistance(1.41, 5.49)


@pytest.mark.parametrize("text, says", [
    ("parameter real a0 = 1.0;\nparameter real a0 = 2.0;", "given twice"),
    ("module m(); endmodule", "no parameter"),
    ("parameter real a0 = 1.0.0;", "not a number"),
    ("parameter real rbias = 500k;", "not read"),
    ("parameter real a0 = 1, a1 = 2;", "not read"),
    ("parameter real w = 1 from (0:inf) exclude 0;", "not read"),
    ("parameter a0 = 1.0;", "not read"),
])
def test_garbled_parameters_fail(text, says):
    with pytest.raises(ValueError, match=says):
        verilog_a.parameters(text)


def test_commented_out_parameters_are_not_read():
    text = "/*\nparameter real a0 = 1.042578;\n*/\nparameter real a0 = 1.05 from (1 : 1.1); // a0\n"
    assert verilog_a.parameters(text) == {"a0": 1.05}


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        verilog_a.compile_model(tmp_path / "absent.va", tmp_path / "absent.osdi")


def test_a_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text(SOURCE.read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError, match="openvaf failed"):
        verilog_a.compile_model(broken, tmp_path / "broken.osdi")
    assert not (tmp_path / "broken.osdi").exists()


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def _sweep(scale=1.0):
    block = {temp: 4e-6 + temp * 1.5e-8 for temp in proof.TEMPS}
    return block, {temp: value * scale for temp, value in block.items()}


@pytest.mark.parametrize("scale, passes", [(1 + proof.MODEL_BAND - 1e-4, True),
                                           (1 + proof.MODEL_BAND + 1e-4, False),
                                           (1 - proof.MODEL_BAND + 1e-4, True),
                                           (1 - proof.MODEL_BAND - 1e-4, False)])
def test_model_band_edges(scale, passes):
    assert proof.compare_model(*_sweep(scale))[2] is passes


@pytest.mark.parametrize("order", [(2, 8), (8, 2)])
def test_model_worst_in_both_orders(order):
    block, model = _sweep()
    model[proof.TEMPS[order[0]]] *= 1.005
    model[proof.TEMPS[order[1]]] *= 0.985
    temp, error, passed = proof.compare_model(block, model)
    assert temp == proof.TEMPS[order[1]]
    assert error == pytest.approx(-0.015)
    assert passed


@pytest.mark.parametrize("change", ["missing", "nan", "text"])
def test_model_garbled_figures_fail(change):
    block, model = _sweep()
    if change == "missing":
        del model[50]
    elif change == "nan":
        model[50] = float("nan")
    else:
        block[50] = "4u"
    with pytest.raises((TypeError, ValueError)):
        proof.compare_model(block, model)


# ---------------------------------------------------------------------------
# The compiled model beside the extracted block
# ---------------------------------------------------------------------------

def _run(out, corner):
    text = proof.simulate("model", corner, CONFIG, out, ROOT)
    block = proof.read_figures(text, "model", "i_block", corner)
    model = proof.read_figures(text, "model", "i_model", corner)
    vbias = (proof.read_figures(text, "model", "vbias_block", corner, VBIAS_TEMPS),
             proof.read_figures(text, "model", "vbias_model", corner, VBIAS_TEMPS))
    return block, model, vbias


def _out_with(ptat_build, name, source=None):
    """A build folder that shares the block's views and holds its own model."""
    out = ROOT / "build" / f"views_{name}"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    for folder in ("gds", "spice"):
        (out / folder).symlink_to(ROOT / ptat_build / folder)
    if source is not None:
        verilog_a.compile_model(source, out / "osdi" / "ptat_ref.osdi")
    return out.relative_to(ROOT).as_posix()


def _patched(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "va").mkdir(parents=True)
    shutil.copy(SOURCE, copy / "va" / "ptat_ref.va")
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy / "va" / "ptat_ref.va"


def test_the_build_compiles_the_model(ptat_build):
    assert (ROOT / ptat_build / "osdi" / "ptat_ref.osdi").is_file()


@pytest.mark.parametrize("corner", list(proof.CORNERS.values()))
def test_model_tracks_the_extracted_block(ptat_build, corner):
    block, model, (vbias_block, vbias_model) = _run(ptat_build, corner)
    temp, error, passed = proof.compare_model(block, model)
    assert passed, f"{corner}: model {error:+.2%} off the block at {temp} C"
    if corner == "tt":
        for temp in VBIAS_TEMPS:
            assert abs(vbias_model[temp] - vbias_block[temp]) <= VBIAS_BAND, temp


@pytest.mark.parametrize("patch", ["model_ln4.patch", "model_r1_fixed.patch"])
def test_a_wrong_model_fails(ptat_build, tmp_path, patch):
    source = _patched(tmp_path, patch)
    assert source.read_text() != SOURCE.read_text()
    out = _out_with(ptat_build, Path(patch).stem, source)
    block, model, _ = _run(out, "tt")
    temp, error, passed = proof.compare_model(block, model)
    assert not passed, f"{patch}: model only {error:+.2%} off the block at {temp} C"


def test_a_missing_osdi_fails(ptat_build):
    out = _out_with(ptat_build, "no_osdi")
    with pytest.raises(ValueError):
        _run(out, "tt")


def _closed_form(temp, res):
    """The model's current with its defaults, written out again from the source's formula."""
    defaults = _defaults()
    dt = temp - 27.0
    r1 = hand_ptat.r1_resistance(defaults["width"], defaults["length"], temp,
                                 int(defaults["strips"]), corner=("tt", res))
    a = defaults["a0"] + defaults["a1"] * dt + defaults["a2"] * dt * dt
    rho = defaults["rho0"] + defaults["rho1"] * dt + defaults["rho2"] * dt * dt
    return a * hand_ptat.delta_vbe_ideal_celsius(temp) / (r1 - rho)


@pytest.mark.parametrize("res", ["nom", "high", "low"])
def test_fit_against_the_hand_current(res):
    for temp in proof.TEMPS:
        current = hand_ptat.output_current(1.41, 5.49, temp, corner=("tt", res))
        assert _closed_form(temp, res) == pytest.approx(current, rel=3e-3), temp


# ---------------------------------------------------------------------------
# Enables of the compiled model
# ---------------------------------------------------------------------------

ENABLES = """* enables of ptat_ref_va
.control
pre_osdi {osdi}
.endc
Vdd vdd 0 {vdd}
Von pwr_on 0 {pwr_on}
Vout iout 0 1.0
Nmodel vdd 0 pwr_on iout vbias ptat_ref_model
.model ptat_ref_model ptat_ref_va
.control
op
let current = i(Vout)
let bias = v(vbias)
echo "current = $&current"
echo "bias = $&bias"
.endc
.end
"""


def _enabled(ptat_build, tmp_path, vdd, pwr_on):
    deck = tmp_path / f"enables_{vdd}_{pwr_on}.sp"
    osdi = ROOT / ptat_build / "osdi" / "ptat_ref.osdi"
    deck.write_text(ENABLES.format(osdi=osdi, vdd=vdd, pwr_on=pwr_on))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = dict(line.split(" = ") for line in done.stdout.splitlines()
                  if line.startswith(("current = ", "bias = ")))
    return float(values["current"]), float(values["bias"])


def test_model_current_follows_the_supply_range_and_pwr_on(ptat_build, tmp_path):
    nominal, bias = _enabled(ptat_build, tmp_path, 3.3, 3.3)
    assert nominal == pytest.approx(_closed_form(27.0, "nom"), rel=1e-3)
    assert bias == pytest.approx(3.3 - _defaults()["vsg0"], abs=1e-3)
    assert _enabled(ptat_build, tmp_path, 3.0, 3.0)[0] == pytest.approx(nominal, rel=1e-3)
    assert abs(_enabled(ptat_build, tmp_path, 2.9, 2.9)[0]) < 1e-4 * nominal
    off, bias_off = _enabled(ptat_build, tmp_path, 3.3, 0.0)
    assert abs(off) < 1e-4 * nominal
    assert bias_off == pytest.approx(3.3, abs=1e-3)
