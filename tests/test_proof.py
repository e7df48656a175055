# ==========================================================================
# test_proof.py  delta-VBE over extracted R1 against I_out
# ==========================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from slicebias.hand import ptat as hand_ptat
from slicebias.verify import proof

ROOT    = Path(__file__).resolve().parent.parent
NETWORK = ROOT / "tests" / "cases" / "proof" / "r1_network.spice"
WIRING  = 20.0 + 150.0 / 8        # ohm, the case's wires from R1's foot to the emitters


# ---------------------------------------------------------------------------
# R1 from an extracted netlist
# ---------------------------------------------------------------------------

def test_network_of_the_case():
    network = proof.read_network(NETWORK)
    assert network.top == "va__label7xt1"
    assert len(network.strips) == 8
    assert len(network.emitters) == 8
    assert "ve0" in network.emitters
    assert sum(wire.ohms for wire in network.wires) == pytest.approx(20.0 + 8 * 150.0)


def _edited(tmp_path, old, new, count=1):
    text = NETWORK.read_text()
    assert text.count(old) == count, old
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no extracted netlist"):
        proof.read_network(tmp_path / "absent.spice")


@pytest.mark.parametrize("old, new, says", [
    ("Rw0 va va__label7xt1 50.5", "Rw0 va va__label7xt1 fifty", "not a number"),
    ("Rw0 va va__label7xt1 50.5", "Rw0 va va__label7xt1 0", "must be positive"),
    ("Rw0 va va__label7xt1 50.5", "Rw0 va 50.5", "two nodes and a value"),
    ("Cw0 va vss 1.2e-15", "Q7 va vss vb qmodel", "is not read"),
    (".ends ptat_ref", "", "without .ends"),
    ("X15 net_5_00_1_00 net_6_00_1_00", "X15 vss__label3xt8 net_6_00_1_00", "R1 reaches net vss"),
])
def test_a_garbled_netlist_fails(tmp_path, old, new, says):
    with pytest.raises(ValueError, match=says):
        proof.read_network(_edited(tmp_path, old, new))


def test_scaled_values_are_read(tmp_path):
    path = _edited(tmp_path, "Rw0 va va__label7xt1 50.5", "Rw0 va va__label7xt1 0.0505k")
    assert proof.read_wiring(path)[0] == pytest.approx(50.5)


def test_a_netlist_with_no_subcircuit_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("* flat\nR1 a b 10\n")
    with pytest.raises(ValueError, match="no .subckt"):
        proof.read_network(path)


def test_a_missing_strip_fails(tmp_path):
    path = _edited(tmp_path, "X13 net_3_00_1_00 net_4_00_1_00", "X13 net_3_00_1_00 net_3_00_1_00")
    with pytest.raises(ValueError):
        proof.read_network(path)


def test_an_emitter_short_of_the_ratio_fails(tmp_path):
    path = _edited(tmp_path, "X8 vss vss__label3xt1 ve0__a_100_200t7",
                   "X8 vss vss__label3xt1 vss__label3xt30")
    with pytest.raises(ValueError, match="7 PNP emitters"):
        proof.read_network(path)


def test_a_ninth_unit_on_a_shared_emitter_node_fails(tmp_path):
    path = _edited(tmp_path, "X9 vss__label3xt2 vss__label3xt1 vss__label3xt2",
                   "X9 vss vss__label3xt1 ve0")
    with pytest.raises(ValueError, match="9 PNP emitters"):
        proof.read_network(path)


@pytest.mark.parametrize("old, new, says", [
    ("X19 vss__label3xt23 o1 viref", "X19 net_4_00_1_00 o1 viref", "X19 touches R1"),
    ("X13 net_3_00_1_00 net_4_00_1_00 vss__label3xt6 sky130_fd_pr__res_high_po_1p41 l=5.49",
     "X13 net_3_00_1_00 net_4_00_1_00 vss__label3xt6 sky130_fd_pr__res_high_po_1p41 l=5.49 m=2",
     "only l and w"),
    ("Rw1 ve0__a_100_200t0", "Rw99 net_5_00_1_00 net_6_00_1_00 1.0\nRw1 ve0__a_100_200t0",
     "not one series chain"),
])
def test_r1_read_otherwise_than_a_chain_of_strips_fails(tmp_path, old, new, says):
    with pytest.raises(ValueError, match=says):
        proof.read_network(_edited(tmp_path, old, new))


def test_a_parallel_strip_fails(tmp_path):
    path = _edited(tmp_path, "X18 vss__label3xt20 vss__label3xt21 vss__label3xt22",
                   "X18 net_3_00_1_00 net_4_00_1_00 vss__label3xt22")
    with pytest.raises(ValueError):
        proof.read_network(path)


# ---------------------------------------------------------------------------
# Wiring of va and vb
# ---------------------------------------------------------------------------

def test_wiring_of_the_case_against_the_hand_figures():
    """va: 1 A from T9 through 100 ohm to va, 50.5 ohm on to R1's top, no
    current to the gates, so 50.5 ohm. vb: 80 ohm and 120 ohm in series to
    Q1, one gate at each end of the 80 ohm, so (120 + 200) / 2 = 160 ohm."""
    assert proof.read_wiring(NETWORK) == pytest.approx((50.5, 160.0))


@pytest.mark.parametrize("old, new, says", [
    ("Rw15 vb__label8xn1 vb 120.0", "", "floats"),
    ("X23 vdd viref vb__label8xt0 vdd", "X23 vb__label8xn1 viref vb__label8xt0 vdd", "2 MOS drains"),
    ("X24 n1 vb__label8xt2 tail vdd", "X24 n1 vb__label8xt2 tail vdd vdd", "four nodes"),
    ("Cw0 va vss 1.2e-15", "X30 vb__label8xn1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1", "neither a MOS"),
])
def test_garbled_wiring_fails(tmp_path, old, new, says):
    with pytest.raises(ValueError, match=says):
        proof.read_wiring(_edited(tmp_path, old, new))


def test_deck_drives_the_network_alone():
    deck = proof.network_deck(proof.read_network(NETWORK), "header.spice")
    assert deck.count("sky130_fd_pr__res_high_po_1p41") == 8
    assert "Vtop va__label7xt1 0 0.05" in deck
    assert "dc temp -40 125 15" in deck
    assert 'echo "r1_m40 = $&r1_m40"' in deck and 'echo "r1_125 = $&r1_125"' in deck


def test_r1_deck_against_the_hand_strips(tmp_path):
    """The R1 deck on the case gives the hand strips plus the case's wires."""
    header = tmp_path / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run([sys.executable, "-m", "slicebias.verify.proof", "r1", "--netlist",
                             str(NETWORK), "--header", str(header), "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    values = proof.printed(result.stdout, "r1")
    for temp in (-40, 20, 125):
        by_hand = hand_ptat.r1_resistance(1.41, 5.49, temp) + WIRING
        assert values[temp] == pytest.approx(by_hand, rel=1e-3), temp


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

def _printout(values, stem="r1"):
    return "\n".join(f"{proof.figure_name(stem, temp)} = {value}" for temp, value in values.items())


def test_printed_figures_are_read():
    values = {temp: 1e4 + temp for temp in proof.TEMPS}
    assert proof.printed(_printout(values), "r1") == values


@pytest.mark.parametrize("change", ["drop", "twice", "garble", "negative"])
def test_a_bad_printout_fails(change):
    values = {temp: 1e4 + temp for temp in proof.TEMPS}
    text = _printout(values)
    if change == "drop":
        text = text.replace("r1_50 = ", "r1_5O = ")
    elif change == "twice":
        text += "\nr1_50 = 1.0"
    elif change == "garble":
        text = text.replace("r1_50 = 10050", "r1_50 = 1o050")
    else:
        text = text.replace("r1_50 = 10050", "r1_50 = -10050")
    with pytest.raises(ValueError):
        proof.printed(text, "r1")


def test_signoff_output_is_read_at_its_corner():
    line = "iout tt_rlow: " + ", ".join(f"{proof.figure_name('i_out', temp)}={4e-6 + temp * 1e-9:.5g}"
                                        for temp in proof.TEMPS)
    values = proof.read_figures(line, "iout", "i_out", "tt_rlow")
    assert values[-40] == pytest.approx(3.96e-6)
    with pytest.raises(ValueError):
        proof.read_figures(line, "iout", "i_out", "tt")
    with pytest.raises(ValueError):
        proof.read_figures(line.replace("i_out_125=", "i_out_125=x"), "iout", "i_out", "tt_rlow")


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

WIRES = (28.5, 162.1)             # ohm, va and vb of the extracted block


def _hand_case(scale=1.0, wiring=1.011):
    """R1 with wiring and I_out from the hand analysis, scaled."""
    r1s = {temp: hand_ptat.r1_resistance(1.41, 5.49, temp) * wiring for temp in proof.TEMPS}
    currents = {temp: proof.hand_current(r1 + WIRES[0] - WIRES[1], temp) * scale
                for temp, r1 in r1s.items()}
    return r1s, currents


def test_hand_case_passes():
    result = proof.compare(*_hand_case(1.01), WIRES)
    assert result.passed
    assert result.slope_passed


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_current_doubled_or_halved_fails(scale):
    assert not proof.compare(*_hand_case(scale), WIRES).passed


def test_an_inverted_slope_fails():
    r1s, currents = _hand_case()
    inverted = dict(zip(proof.TEMPS, reversed([currents[temp] for temp in proof.TEMPS])))
    result = proof.compare(r1s, inverted, WIRES)
    assert not result.passed
    assert not result.slope_passed
    assert result.slope_ratio < 0


def test_r1_read_at_half_fails():
    r1s, currents = _hand_case()
    assert not proof.compare({temp: r1 / 2 for temp, r1 in r1s.items()}, currents, WIRES).passed


def test_one_point_just_past_the_band_fails():
    r1s, currents = _hand_case()
    temp = proof.TEMPS[6]
    width = proof.compare(r1s, currents, WIRES).points[6].width
    for factor, passes in ((1 + width - 1e-4, True), (1 + width + 1e-4, False),
                           (1 - width + 1e-4, True), (1 - width - 1e-4, False)):
        moved = dict(currents)
        moved[temp] = currents[temp] * factor
        result = proof.compare(r1s, moved, WIRES)
        assert result.passed is passes, factor
        assert result.worst.temp == temp


@pytest.mark.parametrize("excess, passes", [(-1e-4, True), (1e-4, False)])
def test_slope_just_past_its_band_fails(excess, passes):
    base = proof.compare(*_hand_case(), WIRES)
    for sign in (1, -1):
        ratio = base.slope_centre * (1 + sign * (base.slope_width + excess))
        tilted = proof.Proof(base.points, ratio, base.slope_centre, base.slope_width)
        assert tilted.slope_passed is passes
        assert tilted.passed is passes


@pytest.mark.parametrize("order", [(3, 9), (9, 3)])
def test_worst_point_in_both_orders(order):
    r1s, currents = _hand_case()
    first, second = (proof.TEMPS[index] for index in order)
    shifted = dict(currents)
    shifted[first] = currents[first] * 1.005
    shifted[second] = currents[second] * 1.015
    assert proof.compare(r1s, shifted, WIRES).worst.temp == second


@pytest.mark.parametrize("change", ["missing", "nan", "text", "negative", "short", "coarse"])
def test_garbled_figures_fail(change):
    r1s, currents = _hand_case()
    if change == "missing":
        del currents[50]
    elif change == "nan":
        currents[50] = float("nan")
    elif change == "text":
        r1s[50] = "12k"
    elif change == "negative":
        currents[50] = -currents[50]
    elif change == "short":
        r1s = {temp: r1s[temp] for temp in proof.TEMPS[:-1]}
        currents = {temp: currents[temp] for temp in proof.TEMPS[:-1]}
    else:
        r1s = {temp: r1s[temp] for temp in proof.TEMPS[::2]}
        currents = {temp: currents[temp] for temp in proof.TEMPS[::2]}
    with pytest.raises((TypeError, ValueError)):
        proof.compare(r1s, currents, WIRES)


@pytest.mark.parametrize("wiring", [(28.5,), (28.5, -1.0), ("28.5", 162.1), (28.5, float("inf"))])
def test_garbled_wiring_figures_fail(wiring):
    with pytest.raises((TypeError, ValueError)):
        proof.compare(*_hand_case(), wiring)


def test_r1_read_high_is_not_absorbed():
    r1s, currents = _hand_case()
    assert not proof.compare({temp: r1 * 1.03 for temp, r1 in r1s.items()}, currents, WIRES).passed
    assert not proof.compare(r1s, currents, (WIRES[0] + 400.0, WIRES[1])).passed


@pytest.mark.xfail(reason="listed miss: the slope's band is derived from the same terms as the "
                          "points' bands, so points stepped to the edges of their bands shift the "
                          "slope by 6.04% against a band of 6.12%", strict=False)
def test_slope_fails_where_every_point_passes():
    """Each point at the edge of its band, low below 35 C and high above:
    the points pass and the slope should not."""
    r1s, currents = _hand_case()
    base = proof.compare(r1s, currents, WIRES)
    stepped = {point.temp: point.hand * (1 + (0.999 if point.temp > 35 else -0.999) * point.width)
               for point in base.points}
    result = proof.compare(r1s, stepped, WIRES)
    assert all(point.passed for point in result.points)
    assert not result.slope_passed


# ---------------------------------------------------------------------------
# The extracted block
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("res", list(proof.CORNERS))
def test_extracted_block_is_explained_by_its_r1(ptat_build, res):
    r1s, currents, wiring = proof.measure(res, out=ptat_build, root=ROOT)
    result = proof.compare(r1s, currents, wiring)
    worst = result.worst
    assert result.passed, (
        f"{proof.CORNERS[res]}: worst {worst.temp} C {worst.error:+.2%} against "
        f"+/-{worst.width:.2%}, slope {result.slope_error:+.2%} against "
        f"+/-{result.slope_width:.2%}\n{proof.table(result)}")
