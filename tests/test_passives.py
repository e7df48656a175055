# ==========================================================================
# test_passives.py  resistor and MIM values against the hand analysis
# ==========================================================================

import pytest

from slicebias.hand import kit as hand_kit
from slicebias.verify import passives
from slicebias.verify.passives import PassiveError

NETLIST = """\
.subckt res_high_po_w1p41_l5p49_s2_i a m b sub
XR_1 a m sub sky130_fd_pr__res_high_po w=1.41 l=5.49
XR_2 m b sub sky130_fd_pr__res_high_po w=1.41 l=5.49
XRD_1 sub sub sub sky130_fd_pr__res_high_po w=1.41 l=5.49
.ends res_high_po_w1p41_l5p49_s2_i

.subckt mim_cap_0p2pf top bottom
XC top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends mim_cap_0p2pf

.subckt mim_cap_w10 top bottom
XC top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends mim_cap_w10
"""


@pytest.fixture()
def folder(tmp_path):
    (tmp_path / "res_high_po_w1p41_l5p49_s2_i.spice").write_text(NETLIST)
    (tmp_path / "mim_cap_0p2pf.spice").write_text(NETLIST)
    (tmp_path / "mim_cap_w10.spice").write_text(NETLIST)
    return tmp_path


def test_dummies_are_left_out():
    parts = passives.devices(NETLIST, "res_high_po_w1p41_l5p49_s2_i")
    assert parts == [("sky130_fd_pr__res_high_po", 1.41, 5.49)] * 2


@pytest.mark.parametrize("corner", [("ss", "high", "high"), ("ff", "low", "low"),
                                    ("tt", "nom", "nom")])
def test_exact_values_give_no_error(folder, corner):
    process, res, cap = corner
    strip = hand_kit.res_high_po(1.41, 5.49, 27.0, (process, res))
    plate = hand_kit.mim_capacitance(9.85, 9.85, cap)
    records = [("res", "res_high_po_w1p41_l5p49_s2_i", 2 * strip), ("cap", "mim_cap_0p2pf", plate)]
    found = passives.errors(records, folder, process, res, cap, 27.0)
    assert found[0][2] == pytest.approx(0.0, abs=1e-9)
    assert found[1][2] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("scale", [1.021, 0.979])
def test_error_is_the_size_of_the_miss_in_either_sense(folder, scale):
    strip = hand_kit.res_high_po(1.41, 5.49, 27.0, ("tt", "nom"))
    records = [("res", "res_high_po_w1p41_l5p49_s2_i", 2 * strip * scale)]
    (_, _, percent), = passives.errors(records, folder, "tt", "nom", "nom", 27.0)
    assert percent == pytest.approx(2.1, abs=1e-6)


def test_a_missing_segment_shows_as_a_large_error(folder):
    strip = hand_kit.res_high_po(1.41, 5.49, 27.0, ("tt", "nom"))
    records = [("res", "res_high_po_w1p41_l5p49_s2_i", strip)]
    (_, _, percent), = passives.errors(records, folder, "tt", "nom", "nom", 27.0)
    assert percent > 40.0


@pytest.mark.parametrize("text", ["", "PASSIVE res cell\n", "PASSIVE res cell many\n",
                                  "PASSIVE cap cell -1e-12\n", "PASSIVE ind cell 1\n"])
def test_garbled_log_fails(text):
    with pytest.raises(PassiveError):
        passives.read_records(text)


def test_missing_netlist_or_wrong_kind_fails(folder):
    with pytest.raises(PassiveError, match="no netlist"):
        passives.errors([("res", "absent", 1.0)], folder, "tt", "nom", "nom", 27.0)
    with pytest.raises(PassiveError, match="capacitance asked"):
        passives.errors([("cap", "res_high_po_w1p41_l5p49_s2_i", 1e-12)], folder,
                        "tt", "nom", "nom", 27.0)


def test_unknown_corner_fails():
    with pytest.raises(PassiveError, match="no corner"):
        passives.corner_of("signoff/prim.toml", "nokit")
    assert passives.corner_of("signoff/prim.toml", "ss") == ("ss", "high", "high")


def test_half_area_in_both_views_shows_against_the_requested_value(folder):
    half = hand_kit.mim_capacitance(9.85 / 2 ** 0.5, 9.85 / 2 ** 0.5)
    (_, _, percent), = passives.errors([("cap", "mim_cap_0p2pf", half)], folder,
                                       "tt", "nom", "nom", 27.0)
    assert percent > 40.0


def test_a_mim_cell_must_name_its_capacitance(folder):
    with pytest.raises(PassiveError, match="does not name"):
        passives.errors([("cap", "mim_cap_w10", 2e-13)], folder, "tt", "nom", "nom", 27.0)
