# ==========================================================================
# conftest.py  shared build of ptat_ref for the proof and model tests
# ==========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VIEWS_OUT = "build/views_check"


@pytest.fixture(scope="session")
def ptat_build():
    """GDS, netlist and compiled model of ptat_ref in a folder of the tests' own."""
    build = subprocess.run([sys.executable, "-m", "slicebias.cli", "build", "ptat", "--out",
                            VIEWS_OUT], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    return VIEWS_OUT
