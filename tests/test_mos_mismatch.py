# ==========================================================================
# test_mos_mismatch.py  pair offset sigma against the Pelgrom figure
# ==========================================================================

import re
import subprocess
import sys
from pathlib import Path

from slicebias.hand import kit as hand_kit

ROOT      = Path(__file__).resolve().parent.parent
COMMAND   = ["signoff", "sim", "signoff/prim.toml", "mos", "--corner", "tt", "--samples", "40"]
TOLERANCE = 0.35


def test_pair_offset_sigma_against_the_hand_figure():
    build = subprocess.run([sys.executable, "-m", "slicebias.cli", "build", "prim"], cwd=ROOT,
                           capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    match = re.search(r"^mos tt mismatch: .*\bpair_offset_mv=\S+\(sigma ([0-9.eE+-]+)\)",
                      result.stdout, re.M)
    assert match, f"no sigma of pair_offset_mv in the output of {' '.join(COMMAND)}"
    measured = float(match.group(1))
    expected = hand_kit.threshold_sigma("pfet_g5v0d10v5", 100.0, 8.0) * 1e3
    assert abs(measured / expected - 1.0) < TOLERANCE, (
        f"{' '.join(COMMAND)}: sigma {measured:.4g} mV against {expected:.4g} mV by hand")


def test_tolerance_catches_a_factor_of_two():
    assert abs(2.0 - 1.0) > TOLERANCE and abs(0.5 - 1.0) > TOLERANCE
