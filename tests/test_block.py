# ==========================================================================
# test_block.py  netlist primitives and the ptat_ref schematic
# ==========================================================================

import re

import pytest

from slicebias import blocks, prim
from slicebias.hand import kit as hand_kit
from slicebias.hand import ptat as hand_ptat


def _devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def _nets(netlist, position):
    return {words[position] for words in _devices(netlist)}


# ---------------------------------------------------------------------------
# Mirror gate groups
# ---------------------------------------------------------------------------

def test_mirror_with_two_gate_nets_keeps_two_nets():
    m = prim.mirror("pfet_g5v0d10v5", ratios=(1, 1, 1), gates=("viref", "viref", "vbias"))
    assert m.ports == ["d0", "d1", "d2", "viref", "vbias", "s", "b"]
    live = [words for words in _devices(m.netlist) if not words[0].startswith("XD_")]
    assert [words[2] for words in live] == ["viref", "viref", "vbias"]
    assert _nets(m.netlist, 2) == {"viref", "vbias", "b"}


def test_mirror_with_one_gate_net_has_one_gate_port():
    m = prim.mirror("nfet_g5v0d10v5", ratios=(1, 2))
    assert m.ports == ["d0", "d1", "g", "s", "b"]
    assert len([w for w in _devices(m.netlist) if w[1] == "d1"]) == 2


def test_mirror_dummies_are_shorted_to_the_body():
    m = prim.mirror("pfet_g5v0d10v5", ratios=(1, 1))
    dummies = [words for words in _devices(m.netlist) if words[0].startswith("XD_")]
    assert len(dummies) == 2
    assert all(words[1:5] == ["b", "b", "b", "b"] for words in dummies)


@pytest.mark.parametrize("arguments, word", [
    ({"dev": "nokit_pfet"}, "dev"),
    ({"ratios": (1, 0)}, "ratios"),
    ({"ratios": ("1",)}, "ratios"),
    ({"gates": ("a", "b")}, "gates"),
    ({"gates": ("s", "s", "s", "s")}, "gates"),
    ({"w": 0.1}, "w"),
    ({"l": "8"}, "l"),
])
def test_mirror_names_the_bad_argument(arguments, word):
    with pytest.raises((ValueError, TypeError), match=word):
        prim.mirror(**arguments)


# ---------------------------------------------------------------------------
# Pair, single device, passives
# ---------------------------------------------------------------------------

def test_pair_splits_each_device_into_units():
    p = prim.pair("pfet_g5v0d10v5", w=100.0, l=8.0, units=4, names=("T1", "T4"))
    widths = {words[0]: words for words in _devices(p.netlist)}
    assert sum(1 for name in widths if name.startswith("XT1_")) == 4
    assert sum(1 for name in widths if name.startswith("XT4_")) == 4
    assert "w=25" in widths["XT1_1"]


@pytest.mark.parametrize("arguments, word", [({"units": 3}, "units"), ({"w": 1.0}, "w"),
                                             ({"names": ("T1",)}, "names")])
def test_pair_names_the_bad_argument(arguments, word):
    with pytest.raises((ValueError, TypeError), match=word):
        prim.pair(**arguments)


def test_series_stack_chains_its_devices():
    s = prim.mos("nfet_g5v0d10v5", w=0.42, l=20.0, series=4)
    chain = [(words[1], words[3]) for words in _devices(s.netlist)]
    assert chain == [("d", "n1"), ("n1", "n2"), ("n2", "n3"), ("n3", "s")]
    with pytest.raises(ValueError, match="series"):
        prim.mos(series=0)


def test_interdigitated_array_brings_out_the_joint():
    r = prim.res_array("res_high_po", 8, interdigitate=True, width=1.41, length=5.49)
    assert r.ports == ["a", "m", "b", "sub"]
    chain = [(words[1], words[2]) for words in _devices(r.netlist) if words[0].startswith("XR_")]
    assert chain[3][1] == "m" and chain[4][0] == "m"
    with pytest.raises(ValueError, match="segments"):
        prim.res_array("res_high_po", 7, interdigitate=True)
    with pytest.raises(ValueError, match="dev"):
        prim.res_array("nokit_po")


def test_mim_side_gives_the_capacitance_back():
    c = prim.mim_cap(2e-12)
    side = float(re.search(r"w=([0-9.]+)", c.netlist).group(1))
    assert hand_kit.mim_capacitance(side, side) == pytest.approx(2e-12, rel=2e-3)
    with pytest.raises(ValueError, match="c must"):
        prim.mim_cap(1e-9)


# ---------------------------------------------------------------------------
# ptat_ref
# ---------------------------------------------------------------------------

def test_block_ports_and_note_names():
    ref = blocks.ptat_ref()
    assert ref.ports == ["vdd", "vss", "pwr_on", "iout", "vbias"]
    text = ref.full_netlist()
    for name in ("XQ0_1", "XQ1", "XT18", "XT9", "XT10", "XT5", "XT0", "XT1_1", "XT4_1",
                 "XT12", "XT13"):
        assert re.search(rf"^{name} ", text, re.M), name
    for name in ("XR1", "XT17", "XT16", "XCC", "XRF", "XCF"):
        assert re.search(rf"^{name} ", ref.netlist, re.M), name
    assert not re.search(r"\bm\s*=", text)


def test_viref_and_vbias_stay_apart_in_the_mirror():
    ref = blocks.ptat_ref()
    mirror = next(words for words in _devices(ref.netlist) if words[0] == "XTP")
    assert mirror[5:7] == ["viref", "vbias"]


def test_mirror_units_set_each_branch_by_unit_count():
    from slicebias.blocks.ptat import Sizes

    sizes = Sizes(mirror_w=2.0, mirror_l=8.0, mirror_units=(2, 2, 1, 2))
    assert sizes.changed() == "mirror_w=2, mirror_l=8, mirror_units=(2,2,1,2)"
    text = blocks.ptat_ref(sizes=sizes).full_netlist()
    counts = {name: len(re.findall(rf"^X{name}(_\d+)? ", text, re.M))
              for name in ("T18", "T9", "T10", "T0")}
    assert counts == {"T18": 2, "T9": 2, "T10": 1, "T0": 2}
    assert re.search(r"^XT10 \S+ viref \S+ \S+ \S+ w=2 l=8 ", text, re.M)


def test_tail_is_one_device_apart_from_the_mirror():
    from slicebias.blocks.ptat import Sizes

    ref = blocks.ptat_ref()
    t5 = next(words for words in _devices(ref.netlist) if words[0] == "XT5")
    assert t5[1:5] == ["tail", "viref", "vdd", "vdd"]
    assert not any(words[0] == "XTP" and "tail" in words for words in _devices(ref.netlist))
    text = blocks.ptat_ref(sizes=Sizes(tail_w=2.0, tail_l=6.0)).full_netlist()
    assert re.search(r"^\.subckt mos_p_w2_l6 ", text, re.M)
    assert re.search(r"^XT5 tail viref vdd vdd mos_p_w2_l6$", text, re.M)


def test_block_without_filter_ties_vbias_to_viref():
    ref = blocks.ptat_ref(viref_filter=False)
    names = [words[0] for words in _devices(ref.netlist)]
    assert "XRF" not in names and "XCF" not in names
    t17 = next(words for words in _devices(ref.netlist) if words[0] == "XT17")
    assert t17[1] == "vbias"
    assert "viref" not in ref.netlist


def test_r1_follows_the_hand_analysis():
    ref = blocks.ptat_ref(i_out=5e-6)
    length = float(re.search(r"res_high_po w=1.41 l=([0-9.]+)", ref.full_netlist()).group(1))
    assert length == pytest.approx(hand_ptat.centred_strip_length(5e-6, 1.41), abs=0.006)
    larger = blocks.ptat_ref(i_out=6e-6).full_netlist()
    assert float(re.search(r"res_high_po w=1.41 l=([0-9.]+)", larger).group(1)) < length


@pytest.mark.parametrize("arguments, word", [({"i_out": 50e-6}, "i_out"), ({"supply": 5.0}, "supply"),
                                             ({"i_out": "5u"}, "i_out"),
                                             ({"viref_filter": 1}, "viref_filter")])
def test_block_names_the_bad_argument(arguments, word):
    with pytest.raises((ValueError, TypeError), match=word):
        blocks.ptat_ref(**arguments)


def test_centred_length_sits_between_the_resistor_corners():
    length = hand_ptat.centred_strip_length(5e-6, 1.41)
    low = hand_ptat.output_current(1.41, length, corner="hh")
    high = hand_ptat.output_current(1.41, length, corner="ll")
    assert low < 5e-6 < high
    assert 0.5 * (low + high) == pytest.approx(5e-6, rel=1e-6)
