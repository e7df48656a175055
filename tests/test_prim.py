# ==========================================================================
# test_prim.py  PNP array, guard ring and netlist writer
# ==========================================================================

import re

import klayout.db as db
import pytest

from slicebias import blocks, prim
from slicebias.blocks.ptat import Sizes
from slicebias.catalogue import PRIM
from slicebias.config import read_config
from slicebias.netlist.spice import Device, subckt
from slicebias.prim.pnp import assign
from slicebias.tech import layers as L


def _instances(netlist, pins):
    return [line for line in netlist.splitlines()
            if line.startswith("X") and line.split()[1:4] == pins]


# ---------------------------------------------------------------------------
# Unit assignment
# ---------------------------------------------------------------------------

def test_centroid_ratio_eight_fills_the_ring():
    roles = assign(8, "centroid3x3")
    assert roles[(1, 1)] == "e1"
    assert sorted(roles.values()).count("e0") == 8


def test_ratio_four_takes_the_edge_centres():
    roles = assign(4, "centroid3x3")
    assert {unit for unit, role in roles.items() if role == "e0"} == {(0, 1), (2, 1), (1, 0), (1, 2)}


@pytest.mark.parametrize("ratio, pattern", [(9, "centroid3x3"), (0, "centroid3x3"),
                                            (25, "centroid5x5"), (2.5, "centroid5x5")])
def test_ratio_that_does_not_fit_is_refused(ratio, pattern):
    with pytest.raises(ValueError):
        assign(ratio, pattern)


def test_unknown_pattern_is_refused():
    with pytest.raises(ValueError, match="unknown pattern"):
        prim.pnp_array(ratio=8, pattern="nokit")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_array_netlist_counts_units_and_dummies():
    q = prim.pnp_array(ratio=8, pattern="centroid3x3", dummies=True)
    assert len(_instances(q.netlist, ["vss", "b", "e1"])) == 1
    assert len(_instances(q.netlist, ["vss", "b", "e0"])) == 8
    assert len(_instances(q.netlist, ["vss", "b", "b"])) == 16
    assert not re.search(r"\bm\s*=", q.netlist)


def test_writer_refuses_multiplier_and_repeated_names():
    with pytest.raises(ValueError, match="m="):
        subckt("a", ["p"], [Device("X1", ["p"], "cell", {"m": 2})])
    with pytest.raises(ValueError, match="repeated"):
        subckt("a", ["p"], [Device("X1", ["p"], "cell"), Device("X1", ["p"], "cell")])
    with pytest.raises(ValueError, match="start with X"):
        subckt("a", ["p"], [Device("Q1", ["p"], "cell")])


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def _region(cell, spec):
    layout = cell.layout
    return db.Region(cell.top.begin_shapes_rec(layout.layer(*spec))).merged()


def test_one_marker_region_per_unit():
    q = prim.pnp_array(ratio=24, pattern="centroid5x5", dummies=True)
    assert _region(q, L.PNP).count() == 49
    assert _region(q, L.NWELL).count() == 1


def test_emitter_area_is_the_model_area():
    q = prim.pnp_array(ratio=8, pattern="centroid3x3", dummies=False)
    emitters = _region(q, L.DIFF)
    assert emitters.count() == 9
    for polygon in emitters.each():
        assert polygon.area() * 1e-6 == pytest.approx(0.4624, abs=1e-6)


def test_guard_ring_keeps_ports_and_adds_its_net():
    q = prim.pnp_array(ratio=8)
    assert prim.guard_ring(around=q, kind="psub").ports == ["e0", "e1", "b", "vss"]
    assert prim.guard_ring(around=q, kind="nwell").ports == ["e0", "e1", "b", "vss", "vdd"]
    with pytest.raises(ValueError, match="unknown guard ring kind"):
        prim.guard_ring(around=q, kind="nokit")


def test_guard_ring_mark_is_apart_from_collector_taps():
    g = prim.guard_ring(around=prim.pnp_array(ratio=8), kind="psub")
    kinds = {mark["name"]: mark["kind"] for mark in g.marks}
    assert kinds["guard_psub"] == "guard_ring"
    assert kinds["collector_taps"] == "collector"


# ---------------------------------------------------------------------------
# Catalogue against the configuration
# ---------------------------------------------------------------------------

def test_catalogue_matches_prim_configuration():
    config = read_config("signoff/prim.toml")
    assert set(config["library"]["cells"]) == set(PRIM)
    for name, make in PRIM.items():
        assert make().name == name


def test_configuration_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_config(tmp_path / "nokit.toml")


def test_strap_runs_break_at_the_centre_unit():
    from slicebias.prim.pnp import _runs
    assert _runs([1, 2, 3], skip=2) == [(1, 1), (3, 3)]
    assert _runs([0, 1, 3, 4], skip=2) == [(0, 1), (3, 4)]
    assert _runs([0, 1, 2]) == [(0, 2)]


def test_configuration_reader_adds_included_lists(tmp_path):
    limits = tmp_path / "a.limits.toml"
    limits.write_text('kind = "analog"\n[[corner]]\nname = "tt"\n[[spec]]\nname = "x"\n')
    config = tmp_path / "a.toml"
    config.write_text(f'include = "{limits}"\n[[bench]]\nname = "dc"\n[[spec]]\nname = "y"\n')
    merged = read_config(config)
    assert [row["name"] for row in merged["spec"]] == ["x", "y"]
    assert merged["kind"] == "analog" and merged["bench"][0]["name"] == "dc"
    assert "include" not in merged


# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, error, word", [
    ({"ratio": "8"}, TypeError, "ratio"),
    ({"ratio": True}, TypeError, "ratio"),
    ({"ratio": 5}, ValueError, "ratios that can: 4, 8"),
    ({"ratio": 12, "pattern": "centroid5x5"}, ValueError, "4, 8, 20, 24"),
    ({"dummies": "yes"}, TypeError, "dummies"),
    ({"pattern": 3}, ValueError, "pattern"),
])
def test_pnp_array_names_the_bad_argument(arguments, error, word):
    with pytest.raises(error, match=word):
        prim.pnp_array(**arguments)


@pytest.mark.parametrize("around", [None, "pnp_array_r8_c3x3",
                                    blocks.ptat_ref(sizes=Sizes(miller_resistor=100e3))])
def test_guard_ring_needs_a_drawn_cell(around):
    with pytest.raises(TypeError, match="around"):
        prim.guard_ring(around=around)


def test_guard_ring_names_an_unknown_kind():
    with pytest.raises(ValueError, match="kind"):
        prim.guard_ring(around=prim.pnp_array(), kind="nokit")
