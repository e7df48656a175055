# ==========================================================================
# test_layers.py  no import of the package climbs a layer
# ==========================================================================

from pathlib import Path

import pytest

from slicebias.verify import imports

ROOT = Path(__file__).resolve().parents[1]


def tree(folder, files):
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


# ---------------------------------------------------------------------------
# The package itself
# ---------------------------------------------------------------------------
def test_the_package_keeps_its_layers(capsys):
    assert imports.check(ROOT) == []
    assert imports.main([str(ROOT)]) == 0
    assert capsys.readouterr().out == ""


def test_every_package_folder_is_in_the_layer_map():
    for path in (ROOT / "slicebias").iterdir():
        if path.is_dir() and path.name != "__pycache__":
            assert imports.layer_of(f"slicebias.{path.name}") is not None, path.name


# ---------------------------------------------------------------------------
# Imports that climb or cannot be placed
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, text, problem", [
    ("slicebias/prim/x.py", '"""Strip."""\n\nfrom slicebias.analysis import hand\n',
     "slicebias/prim/x.py:3: imports slicebias.analysis (layer 4 above layer 1)"),
    ("slicebias/blocks/x.py", "def view():\n    from slicebias.views import lef\n    return lef\n",
     "slicebias/blocks/x.py:2: imports slicebias.views (layer 4 above layer 2)"),
    ("slicebias/prim/x.py", "import slicebias.blocks.ptat\n",
     "slicebias/prim/x.py:1: imports slicebias.blocks.ptat (layer 2 above layer 1)"),
    ("slicebias/prim/x.py", "from slicebias import cell, analysis\n",
     "slicebias/prim/x.py:1: imports slicebias.analysis (layer 4 above layer 1)"),
    ("slicebias/prim/x.py", "from .. import catalogue\n",
     "slicebias/prim/x.py:1: imports slicebias.catalogue (layer 3 above layer 1)"),
    ("slicebias/hand/x.py", "class Kit:\n    import slicebias.prim\n",
     "slicebias/hand/x.py:2: imports slicebias.prim (layer 1 above layer 0)"),
    ("slicebias/prim/x.py", "from slicebias import __version__\n",
     "slicebias/prim/x.py:1: imports slicebias.__version__, which is not in the layer map"),
    ("slicebias/prim/x.py", "from slicebias import *\n",
     "slicebias/prim/x.py:1: imports slicebias as a bare package"),
    ("slicebias/prim/x.py", "from ... import prim\n",
     "slicebias/prim/x.py:1: climbs out of slicebias by a relative import"),
    ("slicebias/prim/x.py", "import slicebias.extra\n",
     "slicebias/prim/x.py:1: imports slicebias.extra, which is not in the layer map"),
    ("slicebias/extra/x.py", "import math\n",
     "slicebias/extra/x.py: module slicebias.extra.x is not in the layer map"),
])
def test_a_climbing_or_unplaced_import_fails(tmp_path, capsys, name, text, problem):
    folder = tree(tmp_path, {"slicebias/__init__.py": "", name: text})
    assert imports.check(folder) == [problem]
    assert imports.main([str(folder)]) == 1
    assert capsys.readouterr().out == problem + "\n"


def test_a_file_that_does_not_parse_fails(tmp_path):
    folder = tree(tmp_path, {"slicebias/prim/x.py": "import math\n\ndef broken(:\n    pass\n"})
    problem, = imports.check(folder)
    assert problem.startswith("slicebias/prim/x.py:3: does not parse")
    assert imports.main([str(folder)]) == 1


def test_every_climbing_import_of_a_file_is_named(tmp_path):
    folder = tree(tmp_path, {"slicebias/prim/x.py": "import slicebias.cli\n"
                                                    "from slicebias.prim import mos\n"
                                                    "from slicebias.catalogue import CONFIGS\n"})
    assert imports.check(folder) == [
        "slicebias/prim/x.py:1: imports slicebias.cli (layer 4 above layer 1)",
        "slicebias/prim/x.py:3: imports slicebias.catalogue (layer 3 above layer 1)",
    ]


def test_a_tree_without_the_package_fails(tmp_path):
    assert imports.check(tmp_path) != []
    assert imports.main([str(tmp_path)]) == 1


# ---------------------------------------------------------------------------
# Imports within a layer or below
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, text", [
    ("slicebias/blocks/x.py", "from slicebias import prim\nfrom slicebias.prim.pnp import PATTERNS\n"),
    ("slicebias/analysis/x.py", "from slicebias.blocks import ptat\n"),
    ("slicebias/verify/x.py", "from slicebias.views import lef\nimport slicebias.cli\n"),
    ("slicebias/prim/x.py", "from slicebias.hand import kit as hand_kit\nfrom . import mos\n"),
    ("slicebias/hand/x.py", "from slicebias.hand.kit import kelvin\nfrom .kit import ZERO_CELSIUS\n"),
    ("slicebias/prim/x.py", "import slicebias\nimport math\nimport klayout.db\n"),
    ("slicebias/catalogue.py", "from slicebias import blocks, prim\n"),
])
def test_an_import_within_its_layer_or_below_passes(tmp_path, name, text):
    folder = tree(tmp_path, {"slicebias/__init__.py": "", name: text})
    assert imports.check(folder) == []
