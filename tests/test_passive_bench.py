# ==========================================================================
# test_passive_bench.py  hand values against the passive bench at tt
# ==========================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
COMMAND = ["signoff", "sim", "signoff/prim.toml", "passive", "--corner", "tt",
           "--at", "temp=27", "--samples", "0"]


def test_arrays_and_plates_match_the_hand_values_at_tt():
    build = subprocess.run([sys.executable, "-m", "slicebias.cli", "build", "prim"], cwd=ROOT,
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    line = next((text for text in result.stdout.splitlines()
                 if text.startswith("passive tt temp=27")), None)
    assert line, f"no result line in the output of {' '.join(COMMAND)}:\n{result.stdout}"
    number = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
    for name, bound in (("res_error", 2.0), ("cap_error", 3.0)):
        match = re.search(rf"\b{name}=({number})(?:\.\.({number}))?", line)
        assert match, f"{' '.join(COMMAND)} printed no {name}: {line}"
        worst = float(match.group(2) or match.group(1))
        assert worst < bound, f"{' '.join(COMMAND)}: {name} {worst} % against the hand values"
