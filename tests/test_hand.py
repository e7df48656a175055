# ==========================================================================
# test_hand.py  hand analysis against the kit in ngspice
# ==========================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from slicebias.hand import kit as hand_kit
from slicebias.hand import ptat as hand_ptat

TEMPERATURES = (-40.0, 27.0, 125.0)
SIDE_CURRENT = 5e-6
SLOPE_POINTS = (4.5e-6, 5.5e-6)
RATIO        = 8
STRIP_WIDTH  = 0.35
STRIP_LENGTH = 10.0
XHIGH_WIDTH  = 0.69
XHIGH_LENGTH = 19.91
MIM_SIDE     = 31.47
TOL_PASSIVE  = 0.005

TOL_IDEAL    = 1e-9
TOL_MODEL    = 0.02
TOL_SLOPE    = 0.05
SLOPE_TARGET = 0.83e-3 / 1e-6         # V/A

PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
RES = "sky130_fd_pr__res_high_po"
XHIGH = "sky130_fd_pr__res_xhigh_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def check_close(value, reference, tolerance, what="value"):
    miss = abs(value - reference) / abs(reference)
    assert miss <= tolerance, (
        f"{what}: {value:.6g} against {reference:.6g} is {100 * miss:.3f}% off, "
        f"limit {100 * tolerance:.3f}%")


def parse_records(text):
    """{(kind, key): value} from 'HAND kind key value' lines of ngspice output."""
    records = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "HAND":
            continue
        if len(fields) != 4:
            raise ValueError(f"malformed ngspice record: {line!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise ValueError(f"no number in ngspice record: {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"non-finite number in ngspice record: {line!r}")
        records[(fields[1], fields[2])] = value
    if not records:
        raise ValueError("no HAND records in ngspice output")
    return records


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


def spice_number(value):
    return f"{value:.6g}"


def kit_deck():
    lines = [
        "* hand analysis check",
        f".lib {kit_root() / 'sky130.lib.spice'} tt",
        f"I1 0 e1 {spice_number(SIDE_CURRENT)}",
        f"IN 0 en {spice_number(SIDE_CURRENT)}",
        f"X1 0 0 e1 {PNP}",
    ]
    # N separate instances as in the drawn array, never m= on the kit subcircuit
    lines += [f"XN{index} 0 0 en {PNP}" for index in range(1, RATIO + 1)]
    lines += [
        "IR 0 r 1u",
        f"XR r 0 0 {RES} w={STRIP_WIDTH} l={STRIP_LENGTH}",
        "IX 0 x 1u",
        f"XX x 0 0 {XHIGH} w={XHIGH_WIDTH} l={XHIGH_LENGTH}",
        "VC c 0 dc 0 ac 1",
        f"XC c 0 {MIM} w={MIM_SIDE} l={MIM_SIDE}",
        ".control",
        "set num_threads=1",
        "foreach t " + " ".join(f"{t:g}" for t in TEMPERATURES),
        "  set temp = $t",
        "  op",
        "  let dv = v(e1) - v(en)",
        "  let rr = v(r) / 1u",
        "  let rx = v(x) / 1u",
        '  echo "HAND dvbe $t $&dv"',
        '  echo "HAND res $t $&rr"',
        '  echo "HAND xhigh $t $&rx"',
        "end",
        "set temp = 27",
        "foreach i " + " ".join(spice_number(i) for i in SLOPE_POINTS),
        "  alter I1 dc = $i",
        "  alter IN dc = $i",
        "  op",
        "  let dv = v(e1) - v(en)",
        '  echo "HAND point $i $&dv"',
        "end",
        "ac lin 1 1meg 1meg",
        "let cm = mag(i(VC)) / (2 * pi * 1e6)",
        'echo "HAND mim 27 $&cm"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_kit_deck(folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice not found on PATH")

    # kit settings file, read from the working folder
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "hand.cir").write_text(kit_deck())

    result = subprocess.run([ngspice, "-b", "hand.cir"], cwd=folder, capture_output=True,
                            text=True, timeout=180)
    (folder / "hand.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}:\n{result.stderr[-2000:]}")

    records = parse_records(result.stdout)
    wanted = [("dvbe", f"{t:g}") for t in TEMPERATURES]
    wanted += [("res", f"{t:g}") for t in TEMPERATURES]
    wanted += [("xhigh", f"{t:g}") for t in TEMPERATURES]
    wanted += [("mim", "27")]
    wanted += [("point", spice_number(i)) for i in SLOPE_POINTS]
    missing = [key for key in wanted if key not in records]
    if missing:
        raise ValueError(f"ngspice output lacks {missing}")
    return records


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    try:
        return run_kit_deck(tmp_path_factory.mktemp("ngspice"))
    except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        return error


def records_of(kit_run):
    # Fail inside the test body; a failure raised in a fixture reports as an error.
    if isinstance(kit_run, Exception):
        pytest.fail(f"ngspice run failed: {kit_run}")
    return kit_run


# ---------------------------------------------------------------------------
# Ideal delta-VBE
# ---------------------------------------------------------------------------
def test_ideal_delta_vbe_at_300k():
    expected = 1.380649e-23 * 300.15 / 1.602176634e-19 * math.log(8)
    check_close(hand_ptat.delta_vbe_ideal_kelvin(300.15, 8), expected, TOL_IDEAL, "ideal, K")
    check_close(hand_ptat.delta_vbe_ideal_celsius(27.0, 8), expected, TOL_IDEAL, "ideal, C")


@pytest.mark.parametrize("call", [
    lambda: hand_ptat.delta_vbe_ideal_kelvin(0.0, 8),
    lambda: hand_ptat.delta_vbe_ideal_kelvin(-5.0, 8),
    lambda: hand_ptat.delta_vbe_ideal_celsius(-273.15, 8),
    lambda: hand_ptat.delta_vbe(-300.0),
    lambda: hand_kit.res_high_po(STRIP_WIDTH, STRIP_LENGTH, -273.15),
])
def test_temperature_at_or_below_zero_kelvin_rejected(call):
    with pytest.raises(ValueError, match="above 0 K"):
        call()


@pytest.mark.parametrize("ratio", [1, 1.0, 0.5, 0, -8])
def test_ratio_of_one_or_less_rejected(ratio):
    with pytest.raises(ValueError, match="greater than 1"):
        hand_ptat.delta_vbe_ideal_celsius(27.0, ratio)
    with pytest.raises(ValueError, match="greater than 1"):
        hand_ptat.delta_vbe(27.0, SIDE_CURRENT, ratio)


# ---------------------------------------------------------------------------
# Against the kit
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("temp_c", TEMPERATURES)
def test_delta_vbe_against_kit(kit_run, temp_c):
    kit = records_of(kit_run)
    simulated = kit[("dvbe", f"{temp_c:g}")]
    check_close(hand_ptat.delta_vbe(temp_c, SIDE_CURRENT, RATIO), simulated, TOL_MODEL,
                f"delta-VBE at {temp_c:g} C")


def test_delta_vbe_slope(kit_run):
    kit = records_of(kit_run)
    slope = hand_ptat.delta_vbe_slope(27.0, SIDE_CURRENT, RATIO)
    low, high = SLOPE_POINTS
    simulated = (kit[("point", spice_number(high))] - kit[("point", spice_number(low))]) / (high - low)
    check_close(slope, SLOPE_TARGET, TOL_SLOPE, "slope against 0.83 mV/uA")
    check_close(slope, simulated, TOL_SLOPE, "slope against ngspice")


@pytest.mark.parametrize("temp_c", TEMPERATURES)
def test_strip_against_kit(kit_run, temp_c):
    kit = records_of(kit_run)
    simulated = kit[("res", f"{temp_c:g}")]
    check_close(hand_kit.res_high_po(STRIP_WIDTH, STRIP_LENGTH, temp_c), simulated, TOL_MODEL,
                f"res_high_po {STRIP_LENGTH:g} x {STRIP_WIDTH:g} at {temp_c:g} C")


def test_constants_match_kit_files():
    bjt = (kit_root() / "continuous" / "models_bjt.spice").read_text()
    start = bjt.index(f".model {PNP}_model")
    model = bjt[start:bjt.index(".ends", start)]
    resistors = (kit_root() / "continuous" / "models_resistors.spice").read_text()

    def number(text, name):
        found = re.search(rf"[\s+]{name}\s*=\s*'?\{{?([-+0-9.eE]+)", text)
        assert found, f"{name} not found in the kit model"
        return float(found.group(1))

    for name, value in [("nf", hand_kit.PNP_NF), ("ikf", hand_kit.PNP_IKF), ("re", hand_kit.PNP_RE),
                        ("rb", hand_kit.PNP_RB), ("eg", hand_kit.PNP_EG), ("xtb", hand_kit.PNP_XTB),
                        ("tikf1", hand_kit.PNP_TIKF1), ("tnf1", hand_kit.PNP_TNF1),
                        ("tnf2", hand_kit.PNP_TNF2), ("tref", hand_kit.PNP_TNOM_C)]:
        assert number(model, name) == pytest.approx(value), name
    assert number(resistors, "rhead_ps") == pytest.approx(hand_kit.HEAD_SHEET)
    assert number(resistors, "tc1sky130_fd_pr__res_generic_pobody") == pytest.approx(hand_kit.BODY_TC1)
    assert number(resistors, "tc2sky130_fd_pr__res_generic_pobody") == pytest.approx(hand_kit.BODY_TC2)


# ---------------------------------------------------------------------------
# R1 and loop current
# ---------------------------------------------------------------------------
def test_r1_strip_length_gives_design_current():
    length = hand_ptat.r1_strip_length(1.0)
    check_close(hand_ptat.output_current(1.0, length, 27.0), hand_ptat.DESIGN_CURRENT, 1e-6,
                "I_out at 27 C")
    assert 1.0 < hand_ptat.output_current_ratio(1.0, length) < 3.0


# ---------------------------------------------------------------------------
# The checks themselves
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("tolerance", [TOL_IDEAL, TOL_MODEL, TOL_SLOPE])
def test_value_just_past_tolerance_rejected(tolerance):
    reference = 60.2e-3
    check_close(reference * (1 + 0.95 * tolerance), reference, tolerance)
    with pytest.raises(AssertionError):
        check_close(reference * (1 + 1.05 * tolerance), reference, tolerance)
    with pytest.raises(AssertionError):
        check_close(reference * (1 - 1.05 * tolerance), reference, tolerance)


def test_two_point_one_percent_off_rejected():
    with pytest.raises(AssertionError):
        check_close(1.021 * 10.91e3, 10.91e3, TOL_MODEL)


@pytest.mark.parametrize("text", [
    "Error: no such vector dv\n",
    "HAND dvbe 27 $&dv\n",
    "HAND dvbe 27 garbage\n",
    "HAND dvbe 27\n",
])
def test_garbled_ngspice_output_rejected(text):
    with pytest.raises(ValueError):
        parse_records(text)


def test_output_current_gives_up_without_a_bracket(monkeypatch):
    monkeypatch.setattr(hand_ptat, "delta_vbe", lambda temp_c, current, ratio: 1e30)
    with pytest.raises(ValueError, match="no loop current"):
        hand_ptat.output_current(1.41, 5.49)


# ---------------------------------------------------------------------------
# Filter resistor and MIM capacitor
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("temp_c", TEMPERATURES)
def test_xhigh_strip_against_kit(kit_run, temp_c):
    measured = records_of(kit_run)[("xhigh", f"{temp_c:g}")]
    check_close(hand_kit.res_xhigh_po(XHIGH_WIDTH, XHIGH_LENGTH, temp_c), measured, TOL_PASSIVE,
                f"res_xhigh_po strip at {temp_c:g} C")


def test_xhigh_strip_length_gives_the_resistance():
    length = hand_kit.xhigh_strip_length(500e3, XHIGH_WIDTH, 8)
    assert 8 * hand_kit.res_xhigh_po(XHIGH_WIDTH, length) == pytest.approx(500e3, rel=1e-6)


def test_mim_against_kit(kit_run):
    measured = records_of(kit_run)[("mim", "27")]
    check_close(hand_kit.mim_capacitance(MIM_SIDE, MIM_SIDE), measured, TOL_PASSIVE, "MIM plate")


# ---------------------------------------------------------------------------
# Base drop without inner base contacts
# ---------------------------------------------------------------------------
def test_base_drop_follows_the_sheets():
    base = hand_kit.pnp_operating_point(SIDE_CURRENT, 27.0).base_current
    bound, estimate = hand_ptat.base_drop(27.0, 2.0)
    assert bound == pytest.approx(base * 1700.0 * 2.0, rel=1e-12)
    assert estimate == pytest.approx(base * 120.0 * 2.0 * 1.89 / 0.41 / 4.0, rel=1e-12)
    assert 0.5e-3 < bound < 2e-3 and estimate < bound


def test_base_drop_with_contacts_is_zero_and_steps_are_checked():
    assert hand_ptat.base_drop(27.0, 0.0) == (0.0, 0.0)
    with pytest.raises(ValueError, match="steps"):
        hand_ptat.base_drop(27.0, -1.0)


def test_r24_row_brackets_the_hand_value():
    from slicebias.config import read_config

    rows = {row["name"]: row for row in read_config("signoff/prim.toml")["spec"]}
    value = hand_ptat.delta_vbe(27.0, SIDE_CURRENT, 24) * 1e3
    row = rows["pnp_dvbe_r24"]
    assert row["min"] == pytest.approx(value - 3.0, abs=0.2)
    assert row["max"] == pytest.approx(value + 3.0, abs=0.2)


def test_half_mismatch_sigma_follows_the_model_terms():
    head = hand_kit.res_high_po_head(1.41)
    body = hand_kit.res_high_po_body(1.41, 5.49, 27.0)
    strip = head + body
    per_strip = math.hypot(0.0206 / math.sqrt(1.41 * 5.49) * body / strip,
                           0.063 / math.sqrt(1.41) * head / strip)
    expected = math.sqrt(2.0) * per_strip / math.sqrt(4)
    assert hand_kit.half_mismatch_sigma(1.41, 5.49, 8) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ValueError, match="even"):
        hand_kit.half_mismatch_sigma(1.41, 5.49, 7)


# ---------------------------------------------------------------------------
# Threshold mismatch
# ---------------------------------------------------------------------------
def test_threshold_sigma_is_pelgrom_of_the_kit_figures():
    assert hand_kit.threshold_sigma("pfet_g5v0d10v5", 100.0, 8.0) == pytest.approx(
        math.sqrt(2.0) * 12e-3 / math.sqrt(800.0), rel=1e-12)
    assert hand_kit.threshold_sigma("nfet_g5v0d10v5", 6.0, 16.0) == pytest.approx(
        math.sqrt(2.0) * 8.2e-3 / math.sqrt(96.0), rel=1e-12)
    assert hand_kit.mirror_sigma("pfet_g5v0d10v5", 4.0, 8.0, 2.0) == pytest.approx(
        2.0 * math.sqrt(2.0) * 12e-3 / math.sqrt(32.0), rel=1e-12)


@pytest.mark.parametrize("call", [lambda: hand_kit.threshold_sigma("nokit_pfet", 1.0, 1.0),
                                  lambda: hand_kit.threshold_sigma("pfet_g5v0d10v5", 0.0, 1.0),
                                  lambda: hand_kit.mirror_sigma("pfet_g5v0d10v5", 4.0, 8.0, -1.0)])
def test_threshold_sigma_refuses_bad_input(call):
    with pytest.raises(ValueError):
        call()


def test_kit_mismatch_figures_match_the_model_file():
    text = (kit_root() / "continuous" / "models_global.spice").read_text()
    for dev, value in hand_kit.VTH_MISMATCH.items():
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{dev}\s*=\s*([0-9.eE+-]+)", text)
        assert match and float(match.group(1)) == pytest.approx(value, rel=1e-9), dev
