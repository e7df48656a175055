# ==========================================================================
# test_fault_patches.py  every planted fault applies to the tree
# ==========================================================================

import subprocess
from pathlib import Path

import pytest

from slicebias.config import read_config

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted({fault["patch"] for name in ("prim", "ptat", "cp")
                  for fault in read_config(ROOT / "signoff" / f"{name}.toml").get("fault", [])})


def _dry_run(patch, cwd):
    return subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=cwd,
                          capture_output=True, text=True)


@pytest.mark.parametrize("patch", PATCHES)
def test_fault_patch_applies_and_says_it_is_a_test_bug(patch):
    path = ROOT / patch
    assert path.is_file(), f"{patch} is missing"
    assert "deliberate test bug" in path.read_text().splitlines()[0]
    result = _dry_run(path, ROOT)
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_patch_whose_context_is_gone_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("This is a deliberate test bug.\n\n"
                     "--- a/slicebias/prim/passive.py\n+++ b/slicebias/prim/passive.py\n"
                     "@@ -1,3 +1,3 @@\n-no such line one\n+changed\n no such line two\n"
                     " no such line three\n")
    assert _dry_run(stale, ROOT).returncode != 0
