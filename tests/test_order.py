# ==========================================================================
# test_order.py  unit order check on drawn and edited primitives
# ==========================================================================

import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from slicebias import prim
from slicebias.catalogue import PRIM
from slicebias.prim import res_layout
from slicebias.tech import layers as L
from slicebias.verify import order
from slicebias.verify.order import TOLERANCE, main, results

ROOT = Path(__file__).resolve().parent.parent
DBU  = 0.001
GRID = 0.005

BINARY = "mirror_p_w2_l4_r1_2_4_g1"
PAIR   = "pair_n_w8_l2_u4"
RES    = "res_high_po_w1p41_l5p49_s8_i"
PROMISED = {name for name in PRIM if name.startswith(("mirror_", "pair_", "pnp_array_"))} | {RES}


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def catalogue(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prim")
    paths = {}
    for name, make in PRIM.items():
        written = make().write(folder)
        paths[name] = (written["gds"], written["marks"])
    return paths


def _statuses(paths):
    return {result.group: result for result in results(*paths)}


def _units(gds, cell, names):
    """Drawn gates of `cell` on each of `names`, left to right."""
    layout = db.Layout()
    layout.read(str(gds))
    gates = order.Drawn(layout, layout.cell(cell)).gates()
    return {name: [unit for unit in gates if order._member(unit, names) == name]
            for name in names}


def _moved(paths, folder, cell, moves):
    """Copy of a case with unit bodies moved; `moves` holds (unit, dx, dy).

    The diffusion and poly under the unit's gate move together, so the
    contacts stay on them and the unit keeps its nets.
    """
    gds, marks_path = paths
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    for unit, dx, dy in moves:
        point = db.Point(round(unit.x / DBU), round(unit.y / DBU))
        shift = db.Trans(round(dx / DBU), round(dy / DBU))
        for spec in (L.DIFF, L.POLY):
            shapes = top.shapes(layout.find_layer(*spec))
            for shape in list(shapes.each()):
                if shape.bbox().contains(point):
                    shape.transform(shift)
    folder.mkdir(exist_ok=True)
    copy = folder / gds.name
    layout.write(str(copy))
    shutil.copy(marks_path, folder / marks_path.name)
    return copy, folder / marks_path.name


def _edited_marks(paths, folder, edit):
    gds, marks_path = paths
    record = json.loads(marks_path.read_text())
    edit(record)
    folder.mkdir(exist_ok=True)
    shutil.copy(gds, folder / gds.name)
    (folder / marks_path.name).write_text(json.dumps(record))
    return folder / gds.name, folder / marks_path.name


def _promise(record):
    return next(mark for mark in record["marks"] if mark["kind"] == "order")


# ---------------------------------------------------------------------------
# Catalogue as drawn
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(PRIM))
def test_catalogue_cell_holds_its_order(catalogue, name):
    checked = results(*catalogue[name])
    assert [result.line() for result in checked if result.status == "FAIL"] == []
    if name in PROMISED:
        assert checked and all(result.status == "PASS" for result in checked)
        assert all(result.offset <= GRID for result in checked)
    else:
        assert [result.status for result in checked] == ["NOTE"]


def test_marks_check_lists_the_promise_unjudged(catalogue):
    from slicebias.verify import marks

    statuses = {result.mark: result.status for result in marks.results(*catalogue[BINARY])}
    assert statuses["unit_order"] == "INFO"


def test_command_line_counts_every_group(catalogue, capsys):
    argv = [str(path) for name in (BINARY, PAIR, RES) for path in catalogue[name]]
    assert main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 + 2 + 2 + 1
    assert lines[-1] == "order check: 3 cells, 7 groups, 0 failures, worst offset 0.000 um"


# ---------------------------------------------------------------------------
# Tolerance
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("output, count", [("d0", 1), ("d1", 2)])
@pytest.mark.parametrize("step, status", [(GRID, "FAIL"), (-GRID, "PASS")])
def test_unit_moved_against_the_tolerance(catalogue, tmp_path, output, count, step, status):
    unit = _units(catalogue[BINARY][0], BINARY, ("d0", "d1", "d2"))[output][0]
    move = count * (TOLERANCE + step)
    checked = _statuses(_moved(catalogue[BINARY], tmp_path, BINARY, [(unit, move, 0.0)]))
    assert checked[output].status == status
    assert checked[output].offset == pytest.approx(TOLERANCE + step, abs=1e-6)
    assert checked["d2"].status == "PASS"


@pytest.mark.parametrize("first, second", [(0.02, 0.035), (0.035, 0.02)])
def test_worst_of_two_offsets_either_way(catalogue, tmp_path, capsys, first, second):
    units = _units(catalogue[BINARY][0], BINARY, ("d0", "d1", "d2"))

    # across two groups
    moves = [(units["d0"][0], first, 0.0), (units["d1"][0], 2 * second, 0.0)]
    paths = _moved(catalogue[BINARY], tmp_path / "groups", BINARY, moves)
    assert main([str(path) for path in paths]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].endswith("2 failures, worst offset 0.035 um")

    # across the two axes of one unit
    moves = [(units["d0"][0], first, second)]
    checked = _statuses(_moved(catalogue[BINARY], tmp_path / "axes", BINARY, moves))
    assert checked["d0"].offset == pytest.approx(0.035, abs=1e-6)
    assert len(checked["d0"].reasons) == 2


# ---------------------------------------------------------------------------
# Missing and unreadable inputs
# ---------------------------------------------------------------------------
def test_missing_group_fails(catalogue, tmp_path):
    gds, marks_path = catalogue[BINARY]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(BINARY)
    shapes = top.shapes(layout.find_layer(*L.MET2_PIN))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text.string == "d1":
            shapes.erase(shape)
    layout.write(str(tmp_path / gds.name))
    shutil.copy(marks_path, tmp_path / marks_path.name)

    checked = _statuses((tmp_path / gds.name, tmp_path / marks_path.name))
    assert checked["d1"].status == "FAIL"
    assert "group not found" in checked["d1"].reasons[0]


def test_promised_output_that_is_not_drawn_fails(catalogue, tmp_path):
    paths = _edited_marks(catalogue[BINARY], tmp_path,
                          lambda record: _promise(record)["ratios"].append(1))
    checked = _statuses(paths)
    assert checked["d3"].status == "FAIL"
    assert "group not found" in checked["d3"].reasons[0]


def _garble_gds(gds, marks_path):
    gds.write_bytes(b"\x00\x06\x00\x02garbled" * 8)


def _garble_marks(gds, marks_path):
    marks_path.write_text('{"cell": "mirror", "marks": [')


def _drop_gds(gds, marks_path):
    gds.unlink()


def _drop_marks(gds, marks_path):
    marks_path.unlink()


@pytest.mark.parametrize("damage, reason", [
    (_garble_gds, "GDS unreadable"), (_drop_gds, "GDS not found"),
    (_garble_marks, "marks file is not JSON"), (_drop_marks, "marks file not found")])
def test_unreadable_files_fail(catalogue, tmp_path, capsys, damage, reason):
    gds, marks_path = catalogue[BINARY]
    shutil.copy(gds, tmp_path / gds.name)
    shutil.copy(marks_path, tmp_path / marks_path.name)
    damage(tmp_path / gds.name, tmp_path / marks_path.name)
    assert main([str(tmp_path / gds.name), str(tmp_path / marks_path.name)]) == 1
    output = capsys.readouterr().out
    assert "FAIL" in output and reason in output


def test_promise_of_unknown_kind_fails(catalogue, tmp_path):
    paths = _edited_marks(catalogue[BINARY], tmp_path,
                          lambda record: _promise(record).update(primitive="ladder"))
    checked = results(*paths)
    assert [result.status for result in checked] == ["FAIL"]
    assert "unknown kind 'ladder'" in checked[0].reasons[0]


def test_promise_of_another_cell_is_judged_there(catalogue, tmp_path):
    paths = _edited_marks(catalogue[BINARY], tmp_path,
                          lambda record: _promise(record).update(cell="mirror_q"))
    checked = results(*paths)
    assert [result.status for result in checked] == ["FAIL"]
    assert "'mirror_q' is not in" in checked[0].reasons[0]


# ---------------------------------------------------------------------------
# The two survivors
# ---------------------------------------------------------------------------
FAULTS = [fault for fault in tomllib.loads((ROOT / "signoff/prim.toml").read_text())["fault"]
          if fault.get("command") == "make order CONFIG=prim"]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_planted_survivor_fails(tmp_path, capsys, fault):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "slicebias", copy / "slicebias",
                    ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", ROOT / fault["patch"]],
                   cwd=copy, check=True, capture_output=True)
    build = ("import sys\nfrom slicebias.catalogue import PRIM\n"
             "for make in PRIM.values():\n    make().write(sys.argv[1])\n")
    subprocess.run([sys.executable, "-c", build, tmp_path / "build"], cwd=copy, check=True,
                   env={**os.environ, "PYTHONPATH": str(copy)})

    folder = tmp_path / "build"
    argv = [str(path) for marks_path in sorted((folder / "marks").glob("*.json"))
            for path in (folder / "gds" / f"{marks_path.stem}.gds", marks_path)]
    assert main(argv) == 1
    assert fault["says"] in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Resistor halves
# ---------------------------------------------------------------------------
@pytest.mark.xfail(strict=True, reason="the a-m half takes the even strips and m-b the odd "
                   "ones (ABAB), so each half's centroid lies half a strip pitch from the "
                   "array centre; the check holds them there, not at the centre")
def test_res_halves_share_the_array_centre(catalogue):
    layout = db.Layout()
    layout.read(str(catalogue[RES][0]))
    resistors = order.Drawn(layout, layout.cell(RES)).resistors()
    centre = order._centre(resistors)
    for start in ("a", "b"):
        x, _ = order._mean(order._reach(resistors, start, "m"))
        assert abs(x - centre[0]) <= TOLERANCE


# The first order keeps each half's centroid half a pitch (0.945 um) off the
# centre; the second puts a-m on the left four strips, 2.835 um farther.
@pytest.mark.parametrize("columns, reason", [
    ([0, 1, 5, 6, 2, 3, 4, 7], "not interleaved: strips 0 and 1 from the left both lie on a-m"),
    ([0, 1, 2, 3, 4, 5, 6, 7], "centroid 2.835 um off half a strip pitch left of the array "
                               "centre in x"),
])
def test_res_halves_out_of_order_fail(monkeypatch, tmp_path, columns, reason):
    monkeypatch.setattr(res_layout, "placement", lambda segments, interdigitate: columns)
    paths = prim.res_array("res_high_po", 8, interdigitate=True, width=1.41, length=5.49) \
        .write(tmp_path)
    checked = _statuses((paths["gds"], paths["marks"]))
    assert checked["a-m"].status == "FAIL"
    assert reason in checked["a-m"].reasons
