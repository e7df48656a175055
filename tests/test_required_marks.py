# ==========================================================================
# test_required_marks.py  required marks held against declared marks
# ==========================================================================

import json
from pathlib import Path

import klayout.db as db
import pytest

from slicebias import cli
from slicebias.tech import layers as L
from slicebias.verify import marks
from slicebias.verify.marks import check, check_required, main

DBU = 0.001
PTAT_LIST = Path(__file__).parent / "cases" / "ptat_ref_required_marks.txt"

# ---------------------------------------------------------------------------
# Small block
# ---------------------------------------------------------------------------
RING  = {"name": "XA/guard_psub", "kind": "guard_ring", "ring": "psub", "net": "vss",
         "target": [2.0, 2.0, 8.0, 8.0], "inner": [1.0, 1.0, 9.0, 9.0],
         "outer": [0.0, 0.0, 10.0, 10.0]}
DUMMY = {"name": "XB/dummy_left", "kind": "dummy", "device": "res_high_po",
         "box": [3.0, 3.0, 4.0, 7.0]}
CUT   = [3.3, 3.3, 3.5, 3.5]

PASSING = """\
# two marks of blk
cell  blk
XA/guard_psub   guard_ring
XB/dummy_left   dummy
"""


def _box(values):
    return db.Box(*(round(value / DBU) for value in values))


def _write_block(folder, ring_layers=None, record=None):
    """blk.gds with one psub ring and one resistor dummy, and its marks."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("blk")
    annulus = db.Region(_box(RING["outer"])) - db.Region(_box(RING["inner"]))
    for spec in ring_layers or (L.TAP, L.LICON, L.LI, L.MCON, L.MET1, L.PSDM):
        top.shapes(layout.layer(*spec)).insert(annulus)
    for spec in (L.POLY, L.RPM, L.NPC):
        top.shapes(layout.layer(*spec)).insert(_box(DUMMY["box"]))
    top.shapes(layout.layer(*L.LICON)).insert(_box(CUT))

    gds = folder / "blk.gds"
    layout.write(str(gds))
    if record is None:
        record = {"cell": "blk", "ports": ["vss"], "marks": [dict(RING), dict(DUMMY)]}
    marks_path = folder / "blk.json"
    marks_path.write_text(json.dumps(record))
    return gds, marks_path


@pytest.fixture
def block(tmp_path):
    return _write_block(tmp_path)


def _required(folder, text, name="required.txt"):
    path = folder / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Required against declared
# ---------------------------------------------------------------------------
def test_declared_marks_pass(block, tmp_path):
    gds, marks_path = block
    required = _required(tmp_path, PASSING)
    assert check(gds, marks_path) == []
    assert check_required(required, [marks_path]) == []
    assert main(["--required", str(required), str(gds), str(marks_path)]) == 0


def test_required_mark_not_declared_fails(block, tmp_path):
    gds, marks_path = block
    required = _required(tmp_path, PASSING + "XC/dummy_right   dummy\n")
    assert check_required(required, [marks_path]) == \
        ["blk XC/dummy_right: required, not declared"]


def test_required_mark_of_another_kind_fails(block, tmp_path):
    gds, marks_path = block
    required = _required(tmp_path, "cell blk\nXB/dummy_left guard_ring\n")
    failures = check_required(required, [marks_path])
    assert len(failures) == 1
    assert "XB/dummy_left" in failures[0] and "declared as 'dummy'" in failures[0]


def test_required_cell_without_marks_fails_despite_a_reason(tmp_path):
    record = {"cell": "blk", "ports": ["vss"], "marks": [], "no_marks": "one plate"}
    gds, marks_path = _write_block(tmp_path, record=record)
    required = _required(tmp_path, PASSING)
    assert check(gds, marks_path) == []
    assert len(check_required(required, [marks_path])) == 2


def test_declared_marks_still_held_against_the_gds(tmp_path):
    gds, marks_path = _write_block(tmp_path, ring_layers=(L.TAP, L.LICON, L.LI, L.MCON, L.PSDM))
    required = _required(tmp_path, PASSING)
    assert check_required(required, [marks_path]) == []
    assert main(["--required", str(required), str(gds), str(marks_path)]) == 1


# ---------------------------------------------------------------------------
# Broken required files
# ---------------------------------------------------------------------------
GARBLED = {
    "one field":     ("cell blk\nXA/guard_psub\n",                    "two fields"),
    "three fields":  ("cell blk\nXA/guard_psub guard_ring psub\n",    "two fields"),
    "unknown kind":  ("cell blk\nXA/guard_psub ring\n",               "unknown kind"),
    "contacts kind": ("cell blk\nXB/heads_0 contacts\n",              "unknown kind"),
    "no cell line":  ("XA/guard_psub guard_ring\n",                   "cell NAME"),
    "listed twice":  ("cell blk\nXB/dummy_left dummy\nXB/dummy_left dummy\n", "twice"),
}


def test_missing_required_file_fails(block, tmp_path):
    failures = check_required(tmp_path / "absent.txt", [block[1]])
    assert len(failures) == 1 and "required file not found" in failures[0]


@pytest.mark.parametrize("text", ["", "\n# comments only\n\n", "cell blk\n# no marks\n"])
def test_empty_required_file_fails(block, tmp_path, text):
    failures = check_required(_required(tmp_path, text), [block[1]])
    assert len(failures) == 1
    assert "empty" in failures[0] or "lists no marks" in failures[0]


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_required_file_fails(block, tmp_path, name):
    text, message = GARBLED[name]
    failures = check_required(_required(tmp_path, text), [block[1]])
    assert len(failures) == 1 and message in failures[0], failures


def test_required_cell_not_checked_fails(block, tmp_path):
    required = _required(tmp_path, PASSING.replace("cell  blk", "cell  ptat_ref"))
    failures = check_required(required, [block[1]])
    assert len(failures) == 1 and "not among the checked cells (blk)" in failures[0]


# ---------------------------------------------------------------------------
# ptat_ref list
# ---------------------------------------------------------------------------
def _ptat_record(folder, drop=()):
    """ptat_ref marks declaring the list's names with their kinds, less `drop`."""
    (cell, wanted), error = marks._read_required(PTAT_LIST)
    assert error is None and cell == "ptat_ref"
    declared = [{"name": name, "kind": kind} for name, kind in wanted if name not in drop]
    path = folder / "ptat_ref.json"
    path.write_text(json.dumps({"cell": cell, "ports": [], "marks": declared}))
    return path


def test_ptat_list_reads():
    (cell, wanted), error = marks._read_required(PTAT_LIST)
    kinds = dict(wanted)
    assert error is None and cell == "ptat_ref"
    assert kinds["XQ/guard_psub"] == "guard_ring"
    assert {name.split("/")[0] for name in kinds} == \
        {"XQ", "XR1", "XTP", "XTA", "XTN", "XT17", "XT16", "XRF"}


def test_ptat_ring_call_deleted_fails(tmp_path):
    assert check_required(PTAT_LIST, [_ptat_record(tmp_path)]) == []
    failures = check_required(PTAT_LIST, [_ptat_record(tmp_path, drop={"XQ/guard_psub"})])
    assert failures == ["ptat_ref XQ/guard_psub: required, not declared"]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def test_cli_passes_the_required_file(block, tmp_path, capsys):
    gds, marks_path = block
    passing = _required(tmp_path, PASSING)
    missing = _required(tmp_path, PASSING + "XC/dummy_right dummy\n", "missing.txt")
    assert cli.main(["check-marks", "--required", str(passing), str(gds), str(marks_path)]) == 0
    assert cli.main(["check-marks", "--required", str(missing), str(gds), str(marks_path)]) == 1
    assert main(["--required"]) == 2

    lines = capsys.readouterr().out.splitlines()
    assert "FAIL  blk  XC/dummy_right  (required dummy): required, not declared" in lines
    assert lines[-1] == "marks check: 1 cells, 2 marks, 3 required, 1 failures"
