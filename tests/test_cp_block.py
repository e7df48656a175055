# ==========================================================================
# test_cp_block.py  cp_core netlist and argument checks
# ==========================================================================

import re

import pytest

from slicebias.blocks import cp
from slicebias.blocks.cp import Sizes, cp_core


def _devices(cell, name):
    """Instance lines of the subcircuit `name` in the cell's full netlist."""
    text = cell.full_netlist()
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    assert body, f"no subcircuit {name}"
    return [line for line in body.group(0).splitlines() if line.startswith("X")]


def _subckt(cell, prefix):
    names = [sub.name for sub in cell.subcells if sub.name.startswith(prefix)]
    assert len(names) == 1, f"{prefix}: {names}"
    return names[0]


def test_ports_and_no_layout():
    cell = cp_core()
    assert cell.name == "cp_core"
    assert cell.ports == ["vdd", "vss", "vbias", "up", "upb", "dn", "dnb", "out"]
    assert cell.layout is None
    assert set(cell.directions) == set(cell.ports)
    assert set(cp.PORT_NOTES) == set(cell.ports)


def test_twenty_microamps_is_four_units_of_each_mirror_and_tails_of_six():
    cell = cp_core(i_cp=20e-6)
    sources = _devices(cell, _subckt(cell, "mirror_p_w6_l12"))
    assert sum(line.startswith("XMU_") for line in sources) == 4
    assert sum(line.startswith("XMC_") for line in sources) == 4
    assert sum(line.startswith("XMB") for line in sources) == 1
    sinks = _devices(cell, _subckt(cell, "mirror_n_w6_l8"))
    assert sum(line.startswith("XMD_") for line in sinks) == 4
    assert sum(line.startswith("XMS_") for line in sinks) == 4
    tails = _devices(cell, _subckt(cell, "mirror_n_w10_l2"))
    assert sum(line.startswith("XNT_") for line in tails) == 6
    assert sum(line.startswith("XCD") for line in cell.netlist.splitlines()) == cp.CD_PLATES


def test_the_source_unit_is_ptat_refs_output_unit():
    from slicebias.blocks import ptat
    assert (cp.SOURCE_W, cp.SOURCE_L) == (ptat.MIRROR_W, ptat.MIRROR_L)


def test_switch_gates_steer_up_and_dn_to_out_when_high():
    lines = {line.split()[0]: line.split() for line in cp_core().netlist.splitlines()
             if line.startswith("XS")}
    assert lines["XSU1"][1:3] == ["out", "upb"]
    assert lines["XSU2"][1:3] == ["dmy", "up"]
    assert lines["XSD1"][1:3] == ["out", "dn"]
    assert lines["XSD2"][1:3] == ["dmy", "dnb"]


def test_ten_microamps_halves_the_units():
    cell = cp_core(i_cp=10e-6)
    sources = _devices(cell, _subckt(cell, "mirror_p_w6_l12"))
    assert sum(line.startswith("XMU_") for line in sources) == 2
    tails = _devices(cell, _subckt(cell, "mirror_n_w10_l2"))
    assert sum(line.startswith("XNT_") for line in tails) == 3


def test_sizes_name_a_tail_count():
    cell = cp_core(sizes=Sizes(tail_units=2))
    tails = _devices(cell, _subckt(cell, "mirror_n_w10_l2"))
    assert sum(line.startswith("XNT_") for line in tails) == 2
    assert Sizes(tail_units=2).changed() == "tail_units=2"


@pytest.mark.parametrize("arguments, error", [
    ({"i_cp": "20u"}, TypeError),
    ({"i_cp": True}, TypeError),
    ({"i_cp": 22e-6}, ValueError),
    ({"i_cp": 5e-6}, ValueError),
    ({"i_cp": 45e-6}, ValueError),
    ({"supply": 2.9}, ValueError),
    ({"supply": 3.7}, ValueError),
    ({"sizes": "big"}, TypeError),
    ({"sizes": Sizes(tail_units=-1)}, ValueError),
    ({"sizes": Sizes(tail_units=1.5)}, ValueError),
])
def test_refused_arguments(arguments, error):
    with pytest.raises(error):
        cp_core(**arguments)

