# ==========================================================================
# test_pair_mos.py  cross-coupled pair and single or series MOS layouts
# ==========================================================================

import re

import klayout.db as db
import pytest

from slicebias import prim
from slicebias.prim.pair_layout import quad
from slicebias.tech import layers as L
from slicebias.verify import marks

DBU = 0.001

INPUT_PAIR = dict(dev="pfet_g5v0d10v5", w=100.0, l=8.0, units=4, names=("T1", "T4"))
OTHER_PAIR = dict(dev="nfet_g5v0d10v5", w=8.0, l=2.0, units=4)
STAGE      = dict(dev="nfet_g5v0d10v5", w=3.0, l=4.0)
START      = dict(dev="nfet_g5v0d10v5", w=0.42, l=20.0, series=4)
OTHER_MOS  = dict(dev="pfet_g5v0d10v5", w=2.0, l=1.0)


@pytest.fixture(scope="module")
def inputs():
    return prim.pair(**INPUT_PAIR)


@pytest.fixture(scope="module")
def start():
    return prim.mos(**START)


def _region(cell, spec):
    index = cell.layout.find_layer(*spec)
    region = db.Region(cell.top.begin_shapes_rec(index)) if index is not None else db.Region()
    return region.merged()


def _channels(cell):
    """Gate channels as boxes in um, sorted top row first, then left to right."""
    boxes = [(polygon.bbox().left * DBU, polygon.bbox().bottom * DBU,
              polygon.bbox().right * DBU, polygon.bbox().top * DBU)
             for polygon in (_region(cell, L.POLY) & _region(cell, L.DIFF)).each()]
    return sorted(boxes, key=lambda box: (-box[1], box[0]))


def _pins(cell):
    index = cell.layout.find_layer(*L.MET1_PIN)
    return {shape.text_string for shape in cell.top.shapes(index).each() if shape.is_text()}


def _devices(cell):
    return [line.split() for line in cell.netlist.splitlines() if line.startswith("X")]


# ---------------------------------------------------------------------------
# Ports and pins
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("call, arguments, ports", [
    (prim.pair, INPUT_PAIR, ["da", "db", "ga", "gb", "s", "b"]),
    (prim.pair, OTHER_PAIR, ["da", "db", "ga", "gb", "s", "b"]),
    (prim.mos, STAGE, ["d", "g", "s", "b"]),
    (prim.mos, START, ["d", "g", "s", "b"]),
    (prim.mos, OTHER_MOS, ["d", "g", "s", "b"]),
])
def test_every_port_is_pinned_on_met1(call, arguments, ports):
    cell = call(**arguments)
    assert cell.ports == ports
    assert _pins(cell) == set(ports)


# ---------------------------------------------------------------------------
# Pair
# ---------------------------------------------------------------------------

def test_pair_draws_four_units_a_side_and_four_dummies(inputs):
    devices = _devices(inputs)
    assert sum(device[1:3] == ["da", "ga"] for device in devices) == 4
    assert sum(device[1:3] == ["db", "gb"] for device in devices) == 4
    assert sum(device[1:5] == ["b"] * 4 for device in devices) == 4
    channels = _channels(inputs)
    assert len(channels) == 12
    for x1, y1, x2, y2 in channels:
        assert (round(x2 - x1, 3), round(y2 - y1, 3)) == (8.0, 25.0)


def test_quad_is_abba_over_baab():
    assert quad(4) == ("ABBA", "BAAB")
    assert quad(2) == ("AB", "BA")


def test_drawn_units_sit_abba_over_baab(inputs):
    # a gate's head lies on the outer side of its row for side a only
    poly = _region(inputs, L.POLY)
    channels = _channels(inputs)
    rows = [channels[:6], channels[6:]]
    letters = []
    for row, outer in zip(rows, ("top", "bottom")):
        text = ""
        for x1, y1, x2, y2 in row[1:-1]:
            channel = db.Box(*(round(value / DBU) for value in (x1, y1, x2, y2)))
            gate, = [piece.bbox() for piece in poly.each() if piece.bbox().contains(channel.center())]
            above = gate.top * DBU - y2
            below = y1 - gate.bottom * DBU
            head_outer = above > below if outer == "top" else below > above
            text += "A" if head_outer else "B"
        letters.append(text)
    assert letters == ["ABBA", "BAAB"]


def test_dummies_declared_drawn_and_checked(inputs, tmp_path):
    dummies = [mark for mark in inputs.marks if mark["kind"] == "dummy"]
    assert len(dummies) == 4
    assert {mark["device"] for mark in dummies} == {"pfet_g5v0d10v5"}
    channels = _channels(inputs)
    for mark in dummies:
        x1, y1, x2, y2 = mark["box"]
        inside = [box for box in channels
                  if x1 <= box[0] and box[2] <= x2 and y1 <= box[1] and box[3] <= y2]
        assert len(inside) == 1
    paths = inputs.write(tmp_path)
    assert marks.check(paths["gds"], paths["marks"]) == []


def test_every_channel_lies_under_hvi_and_the_well(inputs):
    channels = _region(inputs, L.POLY) & _region(inputs, L.DIFF)
    assert (channels - _region(inputs, L.HVI)).is_empty()
    assert (channels - _region(inputs, L.NWELL)).is_empty()
    assert (_region(inputs, L.NWELL) - _region(inputs, L.HVI)).is_empty()


def test_nfet_pair_has_no_well():
    pair = prim.pair(**OTHER_PAIR)
    assert _region(pair, L.NWELL).is_empty()
    assert pair.name == "pair_n_w8_l2_u4"
    assert len(_channels(pair)) == 12


# ---------------------------------------------------------------------------
# Single device and series stack
# ---------------------------------------------------------------------------

def test_series_stack_runs_d_n1_n2_n3_s(start):
    devices = _devices(start)
    assert [device[1:5] for device in devices] == [
        ["d", "g", "n1", "b"], ["n1", "g", "n2", "b"],
        ["n2", "g", "n3", "b"], ["n3", "g", "s", "b"]]
    channels = _channels(start)
    assert len(channels) == 4
    assert len({box[1] for box in channels}) == 1
    for x1, y1, x2, y2 in channels:
        assert (round(x2 - x1, 3), round(y2 - y1, 3)) == (20.0, 0.42)


def test_series_inner_nodes_are_bare(start):
    # only the two end strips carry licon in the diffusion
    diff = _region(start, L.DIFF)
    poly = _region(start, L.POLY)
    licon = _region(start, L.LICON) & (diff - poly)
    assert licon.is_empty() is False
    channels = _channels(start)
    for (_, _, left, _), (right, _, _, _) in zip(channels, channels[1:]):
        between = db.Region(db.Box(round(left / DBU), diff.bbox().bottom,
                                   round(right / DBU), diff.bbox().top))
        assert (licon & between).is_empty()


@pytest.mark.parametrize("arguments", [STAGE, OTHER_MOS])
def test_single_device_has_one_channel_of_its_size(arguments):
    cell = prim.mos(**arguments)
    (x1, y1, x2, y2), = _channels(cell)
    assert (round(x2 - x1, 3), round(y2 - y1, 3)) == (arguments["l"], arguments["w"])
    assert [mark["kind"] for mark in cell.marks] == ["guard_ring"]


# ---------------------------------------------------------------------------
# Refused arguments
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("call, arguments, argument", [
    (prim.pair, dict(units=3), "units"),
    (prim.pair, dict(w=100.0, units=6), "w"),
    (prim.pair, dict(names=("T1",)), "names"),
    (prim.mos, dict(series=0), "series"),
    (prim.mos, dict(l=0.4), "l"),
    (prim.mos, dict(dev="nfet_01v8"), "dev"),
    (prim.mos, dict(w=40.0), "w"),
    (prim.pair, dict(w=120.0, units=4), "w"),
])
def test_bad_argument_is_named(call, arguments, argument):
    with pytest.raises((ValueError, TypeError), match=rf"^{re.escape(argument)}\b"):
        call(**arguments)
