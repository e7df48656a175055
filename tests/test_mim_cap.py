# ==========================================================================
# test_mim_cap.py  MIM capacitor plate, netlist and pins
# ==========================================================================

import re

import klayout.db as db
import pytest

from slicebias import prim
from slicebias.hand import kit as hand_kit
from slicebias.prim.mim_layout import mim_plate
from slicebias.tech import layers as L
from slicebias.tech import rules as R

SIZES = [(2e-12, 31.47), (1e-12, 22.21), (0.2e-12, 9.85)]
DBU   = 0.001


def _region(cell, spec):
    return db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*spec))).merged()


def _texts(cell, spec):
    shapes = cell.top.shapes(cell.layout.layer(*spec))
    return {shape.text.string: shape.text.trans.disp for shape in shapes.each() if shape.is_text()}


def _size(netlist, key):
    return float(re.search(rf"\b{key}=([0-9.]+)", netlist).group(1))


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("c, side", SIZES)
def test_ports_and_device_line(c, side):
    cap = prim.mim_cap(c)
    assert cap.ports == ["top", "bottom"]
    assert cap.name == f"mim_cap_{format(c * 1e12, 'g').replace('.', 'p')}pf"
    assert re.search(r"^XC top bottom sky130_fd_pr__cap_mim_m3_1 w=\S+ l=\S+$", cap.netlist, re.M)
    width, length = _size(cap.netlist, "w"), _size(cap.netlist, "l")
    assert (width, length) == (side, side)
    assert hand_kit.mim_capacitance(width, length) == pytest.approx(c, rel=0.01)


# ---------------------------------------------------------------------------
# Plate
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("c, side", SIZES)
def test_drawn_capm_is_the_netlist_plate(c, side):
    cap = prim.mim_cap(c)
    capm = _region(cap, L.CAPM)
    assert capm.count() == 1 and capm.is_box()
    box = capm.bbox()
    assert box.width() * DBU == pytest.approx(_size(cap.netlist, "w"), abs=1e-9)
    assert box.height() * DBU == pytest.approx(_size(cap.netlist, "l"), abs=1e-9)


def test_plate_enclosures():
    cap = prim.mim_cap(1e-12)
    capm = _region(cap, L.CAPM)
    met3, met4, via3 = (_region(cap, spec) for spec in (L.MET3, L.MET4, L.VIA3))
    assert (capm - met3.sized(-round(R.MET3_ENCLOSE_CAPM / DBU))).is_empty()
    assert (via3 - capm.sized(-round(R.CAPM_ENCLOSE_VIA3 / DBU))).is_empty()
    assert (via3 - met4.sized(-round(R.MET4_ENCLOSE_VIA3 / DBU))).is_empty()
    assert via3.count() > 1 and cap.marks == []


# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

def test_pins_on_met3_and_met4():
    cap = prim.mim_cap(2e-12)
    for name, pin_spec, metal in (("bottom", L.MET3_PIN, L.MET3), ("top", L.MET4_PIN, L.MET4)):
        texts = _texts(cap, pin_spec)
        assert list(texts) == [name]
        pin = _region(cap, pin_spec)
        assert not pin.is_empty() and (pin - _region(cap, metal)).is_empty()
        assert pin.interacting(db.Region(db.Box(texts[name], texts[name]).enlarged(1))).count() == 1


# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("c, error", [
    ("2p", TypeError),
    (True, TypeError),
    (5e-12, ValueError),
    (5e-15, ValueError),
    (-1e-12, ValueError),
])
def test_bad_capacitance_names_c(c, error):
    with pytest.raises(error, match=r"\bc must"):
        prim.mim_cap(c)


def test_largest_plate_is_the_deck_limit():
    largest = prim.mim_cap(hand_kit.mim_capacitance(R.CAPM_MAX_SIDE, R.CAPM_MAX_SIDE))
    assert f"w={R.CAPM_MAX_SIDE:g} " in largest.netlist
    with pytest.raises(ValueError, match="side"):
        mim_plate("mim_cap_w40p5", 40.5)
