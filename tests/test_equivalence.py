# ==========================================================================
# test_equivalence.py  Hdl21 and plain netlists of every cell
# ==========================================================================

import pytest

from slicebias.catalogue import CONFIGS
from slicebias.netlist import hdl21
from slicebias.netlist.compare import compare

CELLS = [(config, name) for config, entries in CONFIGS.items() for name in entries]


@pytest.fixture(scope="module")
def built():
    cells = {name: CONFIGS[config][name]() for config, name in CELLS}
    return cells, hdl21.netlists(list(cells.values()))


@pytest.mark.parametrize("config, name", CELLS)
def test_hdl21_netlist_matches_the_plain_writer(built, config, name):
    cells, texts = built
    cell = cells[name]
    generated = hdl21.full_netlist(cell, texts)
    assert compare(cell.full_netlist(), generated, name) == []
