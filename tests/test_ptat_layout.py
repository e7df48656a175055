# ==========================================================================
# test_ptat_layout.py  floorplan, labels and routes of ptat_ref
# ==========================================================================

import klayout.db as db
import pytest

from slicebias import blocks
from slicebias.blocks import ptat_layout
from slicebias.blocks.ptat import Sizes
from slicebias.cell import new_layout
from slicebias.draw.route import LANE_STEP, WIDTH, Channel, Router
from slicebias.draw.shapes import Box
from slicebias.tech import layers as L

PORT_METALS = {"met2": (L.MET2, L.MET2_PIN), "met4": (L.MET4, L.MET4_PIN)}
LABEL_METALS = {"met2": (L.MET2, L.MET2_LABEL)}


@pytest.fixture(scope="module")
def block():
    return blocks.ptat_ref()


def _texts(cell, spec):
    index = cell.layout().find_layer(*spec)
    if index is None:
        return {}
    return {shape.text_string: shape.text_dpos for shape in cell.shapes(index).each()
            if shape.is_text()}


def _on_metal(cell, spec, position):
    """Whether `position` lies on drawn metal of `spec` anywhere in the hierarchy."""
    index = cell.layout().find_layer(*spec)
    region = db.Region(cell.begin_shapes_rec(index))
    point = db.Box(round(position.x / 0.001) - 1, round(position.y / 0.001) - 1,
                   round(position.x / 0.001) + 1, round(position.y / 0.001) + 1)
    return not (region & db.Region(point)).is_empty()


# ---------------------------------------------------------------------------
# Ports and labels in the top cell
# ---------------------------------------------------------------------------

def test_every_port_is_a_pin_on_metal_in_the_top_cell(block):
    found = {}
    for metal, (drawing, pin) in PORT_METALS.items():
        for name, position in _texts(block.top, pin).items():
            assert _on_metal(block.top, drawing, position), f"pin {name} is not on {metal}"
            found[name] = metal
    assert set(found) == set(block.ports)


@pytest.mark.parametrize("net", ["viref", "o1", "va", "vb", "ve0"])
def test_benched_inner_nets_carry_a_plain_label_on_metal(block, net):
    texts = _texts(block.top, L.MET2_LABEL)
    assert net in texts, f"no label {net} in the top cell"
    assert _on_metal(block.top, L.MET2, texts[net])


def test_block_declares_the_marks_of_its_parts_by_instance(block):
    names = {mark["name"] for mark in block.marks}
    assert "XQ/guard_psub" in names
    assert {"XTP/dummy_left", "XTP/dummy_right"} <= names
    assert all("/" in name for name in names)


def test_block_fits_the_area_of_the_specification(block):
    x1, y1, x2, y2 = block.bbox()
    assert (x2 - x1) * (y2 - y1) < 20000


def test_pnp_array_lies_in_the_passive_column_away_from_t16(block):
    centres = {}
    for instance in block.top.each_inst():
        name = instance.cell.name
        b = instance.dbbox()
        centres[name] = ((b.left + b.right) / 2, (b.bottom + b.top) / 2)
    pnp = centres["pnp_array_r8_c3x3_psub"]
    t16 = centres["mos_n_w0p42_l20_s4"]
    mirror = next(centre for name, centre in centres.items()
                  if name.startswith("mirror_p_") and name.endswith("_t18_t9_t10_t0"))
    assert pnp[0] > mirror[0] and pnp[0] > t16[0]


def test_a_part_the_floorplan_does_not_place_leaves_the_block_undrawn():
    assert blocks.ptat_ref(sizes=Sizes(miller_resistor=100e3)).top is None


# ---------------------------------------------------------------------------
# Router
# ---------------------------------------------------------------------------

LAYOUTS = []


def _router():
    LAYOUTS.append(new_layout())
    return Router(LAYOUTS[-1].create_cell("top"))


# met3 space 0.3: lanes 0.4 wide 0.69 apart leave 0.29, and 0.70 apart 0.30;
# two pieces of one net that do not touch are held to the space as well

@pytest.mark.parametrize("second", ["b", "a"])
def test_router_reports_wires_closer_than_the_space(second):
    router = _router()
    router.horizontal("a", "met3", 0.0, 0.0, 5.0)
    router.horizontal(second, "met3", 0.69, 0.0, 5.0)
    assert router.clashes() and f"a and {second}" in router.clashes()[0]


@pytest.mark.parametrize("second", ["b", "a"])
def test_router_passes_wires_at_the_space(second):
    router = _router()
    router.horizontal("a", "met3", 0.0, 0.0, 5.0)
    router.horizontal(second, "met3", 0.70, 0.0, 5.0)
    assert router.clashes() == []


def test_router_keeps_wires_of_one_net_together():
    router = _router()
    router.horizontal("a", "met2", 0.0, 0.0, 5.0)
    router.horizontal("a", "met2", 0.3, 0.0, 5.0)
    assert router.clashes() == []


def test_router_reports_a_notch_in_one_net():
    # two lanes 0.29 apart joined at one end: a U whose gap breaks the space
    router = _router()
    router.horizontal("a", "met3", 0.0, 0.0, 5.0)
    router.horizontal("a", "met3", 0.69, 0.0, 5.0)
    router.vertical("a", "met3", 0.0, 0.0, 0.69)
    assert router.clashes() and "a and a" in router.clashes()[0]


def test_router_leaves_a_lone_net_bare():
    LAYOUTS.append(new_layout())
    router = Router(LAYOUTS[-1].create_cell("top"), loose={"lone"})
    router.stack("lone", 0.0, 0.0, "met1", "met3")
    assert router.shapes == {}


def test_lane_is_clear_only_away_from_another_net():
    channel = Channel(_router(), 10.0, ["a", "b"], ["vss"])
    channel.reach("a", 0.0, 0.0)
    assert not channel.lane_clear("b", 0.5, 0.0)
    assert channel.lane_clear("b", LANE_STEP, 0.0)
    assert channel.lane_clear("a", 0.5, 0.0)


def test_lanes_of_one_net_a_little_apart_share_their_cuts():
    channel = Channel(_router(), 10.0, ["a"], ["vss"])
    channel.reach("vss", 0.0, 0.0)
    channel.reach("vss", 0.2, 0.0)
    layout = channel.router.cell.layout()
    cuts = db.Region(channel.router.cell.shapes(layout.layer(*L.VIA3)))
    assert cuts.count() == len(list(cuts.merged().each()))
    assert channel.taps["vss"] == [0.0]


@pytest.mark.parametrize("apart", [0.2, 0.57, 0.69])
@pytest.mark.parametrize("net", ["vss", "a"])
def test_taps_of_one_net_from_both_sides_leave_no_gap(net, apart):
    # a lane from each side of the channel, a little apart in height, as the
    # two columns reach a strap or a trunk; 0.57 broke the space before the
    # join took the pad's width
    channel = Channel(_router(), 10.0, ["a"], ["vss"])
    channel.reach(net, 0.0, 0.0)
    channel.reach(net, apart, 20.0)
    assert channel.router.clashes() == []


def test_taps_of_one_net_apart_by_the_pad_and_its_space_keep_their_own_cuts():
    channel = Channel(_router(), 10.0, ["a"], ["vss"])
    channel.reach("vss", 0.0, 0.0)
    channel.reach("vss", WIDTH + 0.3, 20.0)
    assert channel.taps["vss"] == [0.0, WIDTH + 0.3]
    assert channel.router.clashes() == []


def test_lane_to_a_net_without_trunk_fails():
    channel = Channel(_router(), 10.0, ["a"], ["vss"])
    with pytest.raises(ValueError, match="no trunk"):
        channel.reach("nokit", 0.0, 0.0)


def test_staircase_of_a_single_device_keeps_its_lanes_apart(block):
    router = _router()
    channel = Channel(router, 100.0, ["d", "g"], ["vss"])
    part = next(cell for cell in blocks.ptat_ref().subcells if cell.name == "mos_n_w3_l4")
    placed = ptat_layout.Placed(router.cell, "XT17", part, ["d", "g", "vss", "vss"], 0.0, 10.0)
    ptat_layout._staircase(placed, channel, router)
    assert router.clashes() == []
    lanes = sorted(channel.taps["d"] + channel.taps["g"] + channel.taps["vss"])
    assert all(b - a >= LANE_STEP - 1e-6 for a, b in zip(lanes, lanes[1:]))
    assert max(lanes) + WIDTH / 2 < placed.bbox.y1


def test_box_moves_into_block_units():
    router = _router()
    part = next(cell for cell in blocks.ptat_ref().subcells if cell.name == "mos_n_w3_l4")
    placed = ptat_layout.Placed(router.cell, "XT17", part, ["d", "g", "vss", "vss"], 5.0, 7.0)
    assert placed.bbox.x1 == pytest.approx(5.0) and placed.bbox.y1 == pytest.approx(7.0)
    assert isinstance(placed.box(Box(0, 0, 1, 1)), Box)


# ---------------------------------------------------------------------------
# Parts kept apart
# ---------------------------------------------------------------------------

class _Boxed:
    def __init__(self, x1, y1, x2, y2):
        self.bbox = Box(x1, y1, x2, y2)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_parts_closer_than_the_gap_are_named_in_either_order(first, second):
    placed = {first: _Boxed(0.0, 0.0, 10.0, 10.0),
              second: _Boxed(10.0 + ptat_layout.GAP - 0.01, 5.0, 20.0, 15.0)}
    assert ptat_layout.crowded_parts(placed) == ["a and b"]


def test_parts_at_the_gap_or_apart_in_one_axis_pass():
    placed = {"a": _Boxed(0.0, 0.0, 10.0, 10.0),
              "b": _Boxed(10.0 + ptat_layout.GAP, 0.0, 20.0, 10.0),
              "c": _Boxed(0.0, 10.0 + ptat_layout.GAP, 10.0, 20.0)}
    assert ptat_layout.crowded_parts(placed) == []


def test_overlapping_parts_are_named():
    placed = {"a": _Boxed(0.0, 0.0, 10.0, 10.0), "b": _Boxed(2.0, 2.0, 4.0, 4.0)}
    assert ptat_layout.crowded_parts(placed) == ["a and b"]


def test_filter_resistor_clears_a_column_narrower_than_t16():
    # one device of T16 leaves the column as wide as the mirror row and RF,
    # whose height reaches down beside the pair
    ref = blocks.ptat_ref(sizes=Sizes(start_series=1))
    boxes = {instance.cell.name: instance.dbbox() for instance in ref.top.each_inst()}
    rf = boxes["res_xhigh_po_w0p69_l19p81_s8"]
    pair = boxes["pair_p_w100_l8_u4_t1_t4"]
    assert rf.top > pair.top - 1e-6 > rf.bottom
    assert pair.left - rf.right >= ptat_layout.GAP - 1e-6
