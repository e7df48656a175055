# ==========================================================================
# test_mirror.py  mirror placement, drawing, marks and extraction
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from slicebias import prim
from slicebias.prim.mirror_layout import placement
from slicebias.tech import layers as L
from slicebias.verify import marks

ROOT  = Path(__file__).resolve().parent.parent
BUILD = "build/test_mirror"

SIZES = {
    "block_pmos": dict(dev="pfet_g5v0d10v5", ratios=(1, 1, 1, 1), dummies=True,
                       gates=("viref", "viref", "viref", "vbias"), w=6.0, l=12.0,
                       names=("T18", "T9", "T10", "T0")),
    # the block's mirror until commit c7bb38a, with the tail T5 in it
    "five_pmos":  dict(dev="pfet_g5v0d10v5", ratios=(1, 1, 1, 1, 1), dummies=True,
                       gates=("viref", "viref", "viref", "viref", "vbias"), w=4.0, l=8.0,
                       names=("T18", "T9", "T10", "T5", "T0")),
    "block_nmos": dict(dev="nfet_g5v0d10v5", ratios=(1, 1), dummies=True, w=6.0, l=16.0,
                       names=("T12", "T13")),
    "binary":     dict(dev="pfet_g5v0d10v5", ratios=(1, 2, 4), w=2.0, l=4.0),
    "pair":       dict(dev="nfet_g5v0d10v5", ratios=(1, 1), w=4.0, l=8.0),
}

PIN_LAYERS = (L.LI_PIN, L.MET1_PIN, L.MET2_PIN, L.MET3_PIN)


@pytest.fixture(scope="module", params=sorted(SIZES))
def built(request):
    return SIZES[request.param], prim.mirror(**SIZES[request.param])


def _centroid(slots, output):
    places = [index for index, slot in enumerate(slots) if slot == output]
    return sum(places) / len(places)


def _pin_texts(cell):
    texts = set()
    for spec in PIN_LAYERS:
        index = cell.layout.find_layer(*spec)
        if index is None:
            continue
        for shape in cell.top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text.string)
    return texts


# ===========================================================================
# Placement
# ===========================================================================

@pytest.mark.parametrize("ratios", [(1, 2, 4), (4, 4), (2, 2, 1), (1, 1), (2, 6)])
def test_even_counts_share_the_row_centre(ratios):
    slots = placement(list(ratios))
    centre = (len(slots) - 1) / 2
    assert sorted(slots) == sorted(index for index, ratio in enumerate(ratios)
                                   for _ in range(ratio))
    odd = [index for index, ratio in enumerate(ratios) if ratio % 2]
    for output, ratio in enumerate(ratios):
        if ratio > 1 and (ratio % 2 == 0 or odd == [output]):
            assert _centroid(slots, output) == pytest.approx(centre), (ratios, slots)


def test_binary_ratios_interleave():
    assert placement([1, 2, 4]) == [2, 1, 2, 0, 2, 1, 2]


def test_single_units_fill_the_middle():
    slots = placement([1, 1, 1, 1, 1])
    assert slots[2] == 0
    assert sorted(slots[1:4]) == [0, 1, 2]


# ===========================================================================
# Drawing and marks
# ===========================================================================

def test_every_port_is_pinned(built):
    _size, cell = built
    assert set(cell.ports) <= _pin_texts(cell)


def test_dummies_are_declared(built):
    size, cell = built
    dummies = [mark for mark in cell.marks if mark["kind"] == "dummy"]
    assert [mark["device"] for mark in dummies] == [size["dev"]] * 2


def test_built_cell_passes_the_marks_check(built, tmp_path):
    _size, cell = built
    paths = cell.write(tmp_path)
    assert marks.check(paths["gds"], paths["marks"]) == []


def test_thick_oxide_covers_every_diffusion(built):
    _size, cell = built

    def region(spec):
        return db.Region(cell.top.begin_shapes_rec(cell.layout.find_layer(*spec))).merged()

    assert (region(L.DIFF) - region(L.HVI)).is_empty()
    assert (region(L.TAP) - region(L.HVI)).is_empty()
    assert region(L.HVI).count() == 1


# ===========================================================================
# Extraction
# ===========================================================================

def _extract(cell, tmp_path):
    """Run signoff extract on `cell` and return its device lines and ports."""
    assert shutil.which("signoff"), "signoff is not on PATH; the extraction cannot run"
    cell.write(ROOT / BUILD)
    config = tmp_path / "mirror.toml"
    config.write_text(f'include = "signoff/prim.limits.toml"\n\n[library]\n'
                      f'cells      = ["{cell.name}"]\n'
                      f'layout     = "{BUILD}/gds/{{cell}}.gds"\n'
                      f'schematic  = "{BUILD}/spice/{{cell}}.spice"\n'
                      f'parasitics = "c"\n')
    result = subprocess.run(["signoff", "extract", str(config), cell.name,
                             "--out", str(tmp_path / "logs")],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    text = (ROOT / "build" / "extracted" / f"{cell.name}.spice").read_text()
    ports, devices = None, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx" and len(words) > 5:
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            devices.append({"pins": words[1:5], "model": words[5], "params": params})
    return ports, devices


@pytest.mark.parametrize("key", sorted(SIZES))
def test_magic_extracts_one_device_per_unit(key, tmp_path):
    size = SIZES[key]
    cell = prim.mirror(**size)
    ports, devices = _extract(cell, tmp_path)
    assert ports == cell.ports

    units = sum(size["ratios"]) + (2 if size.get("dummies", True) else 0)
    assert len(devices) == units
    for device in devices:
        assert device["model"] == f"sky130_fd_pr__{size['dev']}"
        assert float(device["params"]["w"]) == pytest.approx(size["w"], rel=1e-3)
        assert float(device["params"]["l"]) == pytest.approx(size["l"], rel=1e-3)

    for output, ratio in enumerate(size["ratios"]):
        drains = [device for device in devices if f"d{output}" in device["pins"][::2]]
        assert len(drains) == ratio, (output, drains)
    shorted = [device for device in devices if set(device["pins"]) == {"b"}]
    assert len(shorted) == 2


def test_viref_and_vbias_stay_apart_after_extraction(tmp_path):
    size = SIZES["block_pmos"]
    cell = prim.mirror(**size)
    ports, devices = _extract(cell, tmp_path)
    assert "viref" in ports and "vbias" in ports

    gates = {}
    for device in devices:
        drain, gate, source, _body = device["pins"]
        if gate == "b":
            continue
        output = drain if drain.startswith("d") else source
        gates[output] = gate
    assert gates == {"d0": "viref", "d1": "viref", "d2": "viref", "d3": "vbias"}
