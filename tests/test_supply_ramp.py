# ==========================================================================
# test_supply_ramp.py  supply ramp against a DC sweep of VDD
# ==========================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
POINT = ("--corner", "ff_rhigh", "--at", "temp=-40", "--schematic")
TOL   = 0.02


def _figure(command, bench, name):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode in (0, 1), result.stdout[-2000:] + result.stderr[-2000:]
    match = re.search(rf"^{bench} ff_rhigh temp=-40\.0: .*\b{name}=([-+0-9.eE]+)",
                      result.stdout, re.M)
    assert match, f"no {name} in the output of {' '.join(command)}:\n{result.stdout}"
    return float(match.group(1))


def test_ramp_sensitivity_matches_the_dc_sweep():
    build = subprocess.run([sys.executable, "-m", "slicebias.cli", "build", "ptat", "--out",
                            "build/study/ramp_check"], cwd=ROOT, capture_output=True, text=True,
                           timeout=300)
    assert build.returncode == 0, build.stderr
    ramp_command = ["signoff", "sim", "signoff/study.toml", "supply", "-D", "variant=ramp_check",
                    "--out", "build/study/ramp_check/sim_ramp", *POINT]
    sweep_command = ["signoff", "sim", "signoff/study.toml", "supply_dc", "-D", "variant=ramp_check",
                     "--out", "build/study/ramp_check/sim_sweep", *POINT]
    ramp = _figure(ramp_command, "supply", "sensitivity")
    sweep = _figure(sweep_command, "supply_dc", "sensitivity")
    assert abs(ramp / sweep - 1.0) < TOL, (
        f"{' '.join(ramp_command)}: {ramp:.5g} against {sweep:.5g} from "
        f"{' '.join(sweep_command)}")


def test_tolerance_catches_a_factor_of_two():
    assert abs(2.0 - 1.0) / 1.0 > TOL
