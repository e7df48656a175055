# ==========================================================================
# test_shapes.py  contact rows of tap rings
# ==========================================================================

import klayout.db as db
import pytest

from slicebias.cell import new_layout
from slicebias.draw.shapes import Box, ring_cuts
from slicebias.tech import layers as L
from slicebias.tech import rules as R

WIDTH = 0.41


def _cuts(height, width=6.0):
    layout = new_layout()
    top = layout.create_cell("ring")
    ring_cuts(top, Box(0.0, 0.0, width, height), WIDTH)
    return {name: db.Region(top.shapes(layout.layer(*spec)))
            for name, spec in (("mcon", L.MCON), ("licon", L.LICON))}


@pytest.mark.parametrize("height", [round(2.0 + 0.005 * step, 3) for step in range(0, 80)])
def test_ring_cuts_keep_their_spacing_at_the_corners(height):
    cuts = _cuts(height)
    for name, space in (("mcon", R.MCON_SPACE), ("licon", R.LICON_SPACE)):
        violations = cuts[name].space_check(round(space * 1000) - 1)
        assert violations.is_empty(), f"{name} closer than {space} um on a {height} um ring"


@pytest.mark.parametrize("height", [2.0, 2.105, 3.37, 5.555])
def test_mcon_rows_still_close_the_ring_within_the_marks_joint(height):
    half = 250
    merged = _cuts(height)["mcon"].sized(half).sized(-half).merged()
    assert merged.count() == 1
    assert merged.holes().count() == 1
