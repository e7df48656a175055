# ==========================================================================
# test_marks.py  guard ring and dummy presence check cases
# ==========================================================================

import json
import re
import shutil

import klayout.db as db
import pytest

from slicebias import prim
from slicebias.tech import layers as L
from slicebias.verify import marks
from slicebias.verify.marks import JOINTS, check, main

DBU = 0.001


# ---------------------------------------------------------------------------
# Clean inputs
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    built = {}
    for kind in ("psub", "nwell"):
        array = prim.pnp_array(ratio=8, pattern="centroid3x3", dummies=True)
        ring = prim.guard_ring(around=array, kind=kind)
        paths = ring.write(folder)
        record = json.loads(paths["marks"].read_text())
        built[kind] = {"gds": paths["gds"], "marks": paths["marks"], "record": record,
                       "array": array.name}
    return built


def _mark(case, name):
    return next(mark for mark in case["record"]["marks"] if mark["name"] == name)


def _dbu_box(values):
    return db.Box(*(round(value / DBU) for value in values))


def _erase(cell, spec, window):
    """Remove `window`, a box or region, from the shapes of `cell` on `spec`."""
    layout = cell.layout()
    index = layout.find_layer(*spec)
    if not isinstance(window, db.Region):
        window = db.Region(window)
    region = db.Region(cell.shapes(index)) - window
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def _damaged(case, folder, edit):
    """Copy of the case's GDS after `edit(layout, top)`, with its marks file."""
    layout = db.Layout()
    layout.read(str(case["gds"]))
    top = layout.cell(case["record"]["cell"])
    edit(layout, top)
    gds = folder / case["gds"].name
    layout.write(str(gds))
    marks_path = folder / case["marks"].name
    shutil.copy(case["marks"], marks_path)
    return gds, marks_path


def _left_side(case):
    """Slot window across the left side of the guard ring, at mid-height."""
    ring = _mark(case, "guard_psub")
    outer, inner = ring["outer"], ring["inner"]
    middle = (outer[1] + outer[3]) / 2
    return outer[0] - 0.2, inner[0] + 0.2, middle


def _left_cuts(top, spec, case):
    """Guard ring cuts of the left side, bottom first."""
    x_low, x_high, _ = _left_side(case)
    index = top.layout().find_layer(*spec)
    boxes = [shape.bbox() for shape in top.shapes(index).each()]
    cuts = [box for box in boxes if x_low / DBU < box.left and box.right < x_high / DBU]
    return sorted(cuts, key=lambda box: box.bottom)


# ---------------------------------------------------------------------------
# Clean rings
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["psub", "nwell"])
def test_clean_ring_passes(clean, kind):
    assert check(clean[kind]["gds"], clean[kind]["marks"]) == []


def test_collector_is_informational(clean):
    case = clean["psub"]
    results = marks.results(case["gds"], case["marks"])
    statuses = {result.mark: result.status for result in results}
    assert statuses["collector_taps"] == "INFO"
    assert statuses["guard_psub"] == "PASS"


# ---------------------------------------------------------------------------
# Gaps and missing layers
# ---------------------------------------------------------------------------
def test_met1_gap_wider_than_joint_fails(clean, tmp_path):
    case = clean["psub"]
    x_low, x_high, middle = _left_side(case)
    gap = JOINTS["met1"] + 0.005

    def edit(layout, top):
        _erase(top, L.MET1, _dbu_box([x_low, middle, x_high, middle + gap]))

    failures = check(*_damaged(case, tmp_path, edit))
    assert len(failures) == 1
    assert "guard_psub" in failures[0] and "layer met1" in failures[0]


@pytest.mark.parametrize("layer, spec", [("licon", L.LICON), ("mcon", L.MCON)])
def test_cut_gap_narrower_than_joint_passes(clean, tmp_path, layer, spec):
    case = clean["psub"]
    x_low, x_high, _ = _left_side(case)
    gap = JOINTS[layer] - 0.02

    def edit(layout, top):
        cuts = _left_cuts(top, spec, case)
        below, above = cuts[len(cuts) // 2], cuts[len(cuts) // 2 + 1]
        span = above.top - below.bottom
        start = below.bottom + (span - round(gap / DBU)) // 2
        _erase(top, spec, db.Box(round(x_low / DBU), start,
                                 round(x_high / DBU), start + round(gap / DBU)))
        remaining = _left_cuts(top, spec, case)
        assert len(remaining) == len(cuts)
        assert remaining[len(cuts) // 2 + 1].bottom - remaining[len(cuts) // 2].top \
            == round(gap / DBU)

    assert check(*_damaged(case, tmp_path, edit)) == []


@pytest.mark.parametrize("layer, spec", [("licon", L.LICON), ("mcon", L.MCON)])
def test_missing_cut_fails(clean, tmp_path, layer, spec):
    case = clean["psub"]

    def edit(layout, top):
        cuts = _left_cuts(top, spec, case)
        _erase(top, spec, cuts[len(cuts) // 2])

    failures = check(*_damaged(case, tmp_path, edit))
    assert len(failures) == 1
    assert f"layer {layer}" in failures[0]


def test_missing_li_fails(clean, tmp_path):
    case = clean["psub"]
    ring = _mark(case, "guard_psub")

    def edit(layout, top):
        annulus = db.Region(_dbu_box(ring["outer"])) - db.Region(_dbu_box(ring["inner"]))
        _erase(top, L.LI, annulus)

    failures = check(*_damaged(case, tmp_path, edit))
    assert len(failures) == 1
    assert "guard_psub" in failures[0] and "layer li" in failures[0]


def test_missing_nwell_under_nwell_ring_fails(clean, tmp_path):
    case = clean["nwell"]

    def edit(layout, top):
        top.shapes(layout.find_layer(*L.NWELL)).clear()

    failures = check(*_damaged(case, tmp_path, edit))
    assert len(failures) == 1
    assert "guard_nwell" in failures[0] and "layer nwell" in failures[0]


def test_missing_dummy_fails(clean, tmp_path):
    case = clean["psub"]
    dummy = _mark(case, "dummy_0_0")

    def edit(layout, top):
        _erase(layout.cell(case["array"]), L.DIFF, _dbu_box(dummy["box"]))

    failures = check(*_damaged(case, tmp_path, edit))
    assert failures == [f"{case['record']['cell']} dummy_0_0: layer diff: "
                        "does not cover the emitter box"]


def test_collector_not_taken_for_guard_ring(clean, tmp_path):
    case = clean["psub"]

    def edit(layout, top):
        for index in layout.layer_indexes():
            top.shapes(index).clear()

    failures = check(*_damaged(case, tmp_path, edit))
    assert failures
    assert all("guard_psub" in failure for failure in failures)
    for layer in ("tap", "licon", "li", "mcon", "met1", "psdm"):
        assert any(f"layer {layer}:" in failure for failure in failures)


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------
def _record_case(case, folder, change):
    record = json.loads(case["marks"].read_text())
    text = change(record)
    path = folder / "marks.json"
    path.write_text(text if isinstance(text, str) else json.dumps(record))
    return case["gds"], path


def _drop_field(record):
    del _find(record, "guard_psub")["inner"]


def _find(record, name):
    return next(mark for mark in record["marks"] if mark["name"] == name)


BROKEN = {
    "garbled json":  (lambda record: '{"cell": "x", "marks": [', "not JSON"),
    "missing key":   (lambda record: record.pop("marks") and None, "lacks marks"),
    "wrong cell":    (lambda record: record.update(cell="no_such_cell"), "is not in"),
    "missing field": (_drop_field, "missing field inner"),
    "unknown kind":  (lambda record: _find(record, "dummy_0_0").update(kind="spare"),
                      "unknown kind"),
    "bad box":       (lambda record: _find(record, "dummy_0_0").update(box=[1, 2, 3]),
                      "field box"),
}


@pytest.mark.parametrize("name", list(BROKEN))
def test_broken_marks_fail(clean, tmp_path, name):
    change, message = BROKEN[name]
    failures = check(*_record_case(clean["psub"], tmp_path, change))
    assert any(message in failure for failure in failures), failures


def test_missing_gds_fails(clean, tmp_path):
    failures = check(tmp_path / "absent.gds", clean["psub"]["marks"])
    assert len(failures) == 1 and "GDS not found" in failures[0]


def test_unreadable_gds_fails(clean, tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(b"not a layout at all")
    failures = check(gds, clean["psub"]["marks"])
    assert len(failures) == 1 and "GDS unreadable" in failures[0]


def test_missing_marks_fails(clean, tmp_path):
    failures = check(clean["psub"]["gds"], tmp_path / "absent.json")
    assert len(failures) == 1 and "marks file not found" in failures[0]


def test_empty_marks_without_reason_fail(clean, tmp_path):
    gds, path = _record_case(clean["psub"], tmp_path, lambda record: record.update(marks=[]))
    failures = check(gds, path)
    assert len(failures) == 1 and "gives no reason" in failures[0]


@pytest.mark.parametrize("reason", ["", "   ", 7])
def test_empty_marks_with_a_blank_reason_fail(clean, tmp_path, reason):
    gds, path = _record_case(clean["psub"], tmp_path,
                             lambda record: record.update(marks=[], no_marks=reason))
    assert len(check(gds, path)) == 1


def test_empty_marks_pass_with_the_catalogue_reason(clean, tmp_path):
    gds, path = _record_case(clean["psub"], tmp_path,
                             lambda record: record.update(marks=[], no_marks="one plate"))
    assert check(gds, path) == []
    assert [result.status for result in marks.results(gds, path)] == ["NOTE"]


# ---------------------------------------------------------------------------
# Base contacts
# ---------------------------------------------------------------------------
def test_base_contacts_pass(clean):
    results = [result for result in marks.results(clean["psub"]["gds"], clean["psub"]["marks"])
               if result.kind == "contacts"]
    assert len(results) == 9 and all(result.status == "PASS" for result in results)


def test_missing_base_contact_fails(clean, tmp_path):
    case = clean["psub"]
    unit = _mark(case, "base_2_2")
    segment = unit["boxes"][0]

    def edit(layout, top):
        _erase(layout.cell(case["array"]), L.LICON, _dbu_box(segment))

    failures = check(*_damaged(case, tmp_path, edit))
    assert failures and all("base_" in text and "no cut inside box" in text for text in failures)
    assert any("base_2_2" in text for text in failures)


@pytest.mark.parametrize("change", [{"layer": "via"}, {"boxes": []}, {"boxes": [[1, 2, 0, 3]]},
                                    {"boxes": "box"}])
def test_garbled_contacts_mark_fails(clean, tmp_path, change):
    def garble(record):
        for mark in record["marks"]:
            if mark["name"] == "base_2_2":
                mark.update(change)

    gds, path = _record_case(clean["psub"], tmp_path, garble)
    failures = check(gds, path)
    assert failures and all("base_2_2" in text for text in failures)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def test_main_reports(clean, tmp_path, capsys):
    arguments = [str(clean["psub"]["gds"]), str(clean["psub"]["marks"]),
                 str(clean["nwell"]["gds"]), str(clean["nwell"]["marks"])]
    assert main(arguments) == 0
    assert main(arguments + [str(tmp_path / "absent.gds"), str(clean["psub"]["marks"])]) == 1
    assert main(arguments[:1]) == 2

    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "marks check: 3 cells, 56 marks, 1 failures"
    assert not any(re.search(r"\d+ passed", line) for line in lines)
