# ==========================================================================
# test_res_array.py  poly resistor array netlist, drawing and marks
# ==========================================================================

import json

import klayout.db as db
import pytest

from slicebias import prim
from slicebias.prim.res_layout import HEAD_LI, placement
from slicebias.tech import layers as L
from slicebias.verify import marks

DBU = 0.001

R1 = dict(dev="res_high_po", segments=8, interdigitate=True, dummies=True,
          width=1.41, length=5.49)
RF = dict(dev="res_xhigh_po", segments=8, interdigitate=False, dummies=True,
          width=0.69, length=19.81)


@pytest.fixture(scope="module")
def r1():
    return prim.res_array(**R1)


@pytest.fixture(scope="module")
def rf():
    return prim.res_array(**RF)


def _devices(cell, prefix):
    return [line.split() for line in cell.netlist.splitlines() if line.startswith(prefix)]


def _region(cell, spec):
    index = cell.layout.find_layer(*spec)
    region = db.Region(cell.top.begin_shapes_rec(index)) if index is not None else db.Region()
    return region.merged()


def _box(values):
    return db.Box(*(round(value / DBU) for value in values))


def _pins(cell):
    index = cell.layout.find_layer(*L.MET2_PIN)
    return {shape.text_string: shape.text_pos for shape in cell.top.shapes(index).each()
            if shape.is_text()}


# ---------------------------------------------------------------------------
# Ports and netlist
# ---------------------------------------------------------------------------

def test_ports_follow_interdigitation(r1, rf):
    assert r1.ports == ["a", "m", "b", "sub"]
    assert rf.ports == ["a", "b", "sub"]
    assert set(_pins(r1)) == {"a", "m", "b"}
    assert set(_pins(rf)) == {"a", "b"}


def test_netlist_counts_segments_and_dummies(r1, rf):
    for cell in (r1, rf):
        assert len(_devices(cell, "XR_")) == 8
        assert [words[1:4] for words in _devices(cell, "XRD_")] == [["sub"] * 3] * 2
    bare = prim.res_array("res_high_po", 4, False, False, 0.69, 10.0)
    assert len(_devices(bare, "XR_")) == 4 and not _devices(bare, "XRD_")


def test_netlist_keeps_the_kit_sizes(rf):
    line = _devices(rf, "XR_1")[0]
    assert line[4:] == ["sky130_fd_pr__res_xhigh_po", "w=0.69", "l=19.81"]


# ---------------------------------------------------------------------------
# Dummies
# ---------------------------------------------------------------------------

def test_dummies_are_declared_and_drawn(r1):
    dummies = [mark for mark in r1.marks if mark["kind"] == "dummy"]
    assert [mark["name"] for mark in dummies] == ["dummy_left", "dummy_right"]
    poly = _region(r1, L.POLY)
    assert len(poly) == 10
    for mark in dummies:
        strip = db.Region(_box(mark["box"]))
        assert mark["device"] == "res_high_po"
        assert (strip - poly).is_empty()
        assert not _region(r1, L.LICON).inside(strip).is_empty()


def test_no_dummy_marks_without_dummies():
    bare = prim.res_array("res_high_po", 4, False, False, 0.69, 10.0)
    assert not [mark for mark in bare.marks if mark["kind"] == "dummy"]
    assert len(_region(bare, L.POLY)) == 4


# ---------------------------------------------------------------------------
# Interdigitated halves
# ---------------------------------------------------------------------------

def _half_columns(cell, segments):
    """Columns of the strips between a and m, read from the drawn met1 joins."""
    met1 = [db.Region(polygon) for polygon in _region(cell, L.MET1).each()]
    mcon = _region(cell, L.MCON)
    via1 = _region(cell, L.VIA1)
    met2 = _region(cell, L.MET2)
    poly = sorted(_region(cell, L.POLY).each(), key=lambda strip: strip.bbox().left)
    offset = (len(poly) - segments) // 2
    head = round(HEAD_LI / DBU)

    def net_of(cuts):
        return next(index for index, polygon in enumerate(met1)
                    if not cuts.interacting(polygon).is_empty())

    # each strip joins the met1 nets of its two heads
    strips = []
    for column, strip in enumerate(poly[offset:len(poly) - offset]):
        box = strip.bbox()
        ends = [db.Box(box.left, box.bottom, box.right, box.bottom + head),
                db.Box(box.left, box.top - head, box.right, box.top)]
        strips.append((column, {net_of(mcon.inside(db.Region(end))) for end in ends}))

    # ports reach their met1 through via1 under the met2 wire
    port = {}
    for name, point in _pins(cell).items():
        wire = met2.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        port[name] = net_of(via1.interacting(wire))

    reached, nets, grown = set(), {port["a"]}, True
    while grown:
        grown = False
        for column, ends in strips:
            if column not in reached and nets & ends:
                reached.add(column)
                nets |= ends - {port["m"]}
                grown = True
    return sorted(reached)


def test_halves_alternate_in_the_drawing(r1):
    assert _half_columns(r1, 8) == [0, 2, 4, 6]


def test_placement_of_the_halves():
    assert placement(8, False) == list(range(8))
    assert placement(8, True) == [0, 2, 4, 6, 1, 3, 5, 7]


# ---------------------------------------------------------------------------
# Marks check
# ---------------------------------------------------------------------------

def test_ring_and_head_contacts_pass_the_marks_check(r1, tmp_path):
    paths = r1.write(tmp_path)
    results = marks.results(paths["gds"], paths["marks"])
    judged = [result for result in results if result.kind in ("guard_ring", "contacts")]
    assert len(judged) == 11
    assert all(result.status == "PASS" for result in judged)


def test_built_cell_passes_the_marks_check(r1, tmp_path):
    paths = r1.write(tmp_path)
    assert marks.check(paths["gds"], paths["marks"]) == []


def test_missing_resistor_dummy_fails_the_marks_check(r1, tmp_path):
    paths = r1.write(tmp_path)
    record = json.loads(paths["marks"].read_text())
    dummy = next(mark for mark in record["marks"] if mark["name"] == "dummy_left")
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    top = layout.cell(record["cell"])
    index = layout.find_layer(*L.POLY)
    window = db.Region(db.Box(*(round(value * 1000) for value in dummy["box"])))
    kept = db.Region(top.shapes(index)) - window
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
    layout.write(str(paths["gds"]))
    failures = marks.check(paths["gds"], paths["marks"])
    assert any("dummy_left" in text and "layer poly" in text for text in failures)


# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, word", [
    (dict(R1, dev="res_generic_po"), "dev"),
    (dict(R1, segments=7), "segments"),
    (dict(R1, segments=0), "segments"),
    (dict(R1, width=0.3), "width"),
    (dict(R1, width=1.415), "width"),
    (dict(R1, length=0.5), "length"),
])
def test_bad_argument_is_named(arguments, word):
    with pytest.raises(ValueError, match=word):
        prim.res_array(**arguments)
