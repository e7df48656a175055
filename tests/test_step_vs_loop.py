# ==========================================================================
# test_step_vs_loop.py  kick bench against the loop-gain run at tt
# ==========================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slicebias.analysis import loop_gain, settle

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = "signoff/ptat.toml"
BAND      = 0.05
TOL_SETTLE = 0.3


def settle_of(time, response):
    outside = np.nonzero(np.abs(response) > BAND * np.max(np.abs(response)))[0]
    return time[outside[-1]]


def test_single_pole_loop_decays_at_its_crossover():
    crossover = 500e3
    frequency = np.logspace(0, 9, 400)
    loop = crossover / (1j * frequency)
    time = np.linspace(1e-9, 5e-6, 500)
    response = settle.kick_from_loop(frequency, loop, time)
    expected = np.exp(-2.0 * math.pi * crossover * time)
    assert np.max(np.abs(response - expected)) < 0.01
    assert settle_of(time, response) == pytest.approx(math.log(20) / (2 * math.pi * crossover),
                                                      rel=0.02)


@pytest.mark.parametrize("frequency, loop", [([1.0, 2.0], [1.0, 1.0]),
                                             ([1.0, 2.0, float("nan")], [1.0, 1.0, 1.0]),
                                             ([3.0, 2.0, 4.0], [1.0, 1.0, 1.0])])
def test_bad_loop_data_is_refused(frequency, loop):
    with pytest.raises(ValueError):
        settle.kick_from_loop(frequency, loop, [1e-6])


def _sim(bench, *points):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--at", "temp=27", *points,
               "--schematic"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise AssertionError(f"{' '.join(command)} exited with {result.returncode}:\n"
                             f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return " ".join(command), result.stdout


def test_kick_settling_against_the_loop_gain_run():
    build = subprocess.run([sys.executable, "-m", "slicebias.cli", "build", "ptat"], cwd=ROOT,
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stderr

    loop_command, _ = _sim("loop")
    data = ROOT / "build/signoff/ptat.sim.loop/spec/loop/tt_temp_27.0/loop_gain/loop.dat"
    names = loop_gain.vector_names("viref", "viref_drv")
    frequency, vectors = loop_gain.read_wrdata(data, names)
    loop = loop_gain.middlebrook(vectors[names[1]], vectors[names[0]], vectors[names[3]])
    time = np.linspace(1e-9, 5e-6, 500)
    predicted = settle_of(time, settle.kick_from_loop(frequency, loop, time)) * 1e6

    # the kick rows run at three supplies; the loop-gain run is at the nominal one
    step_command, text = _sim("step", "--at", "vdd=3.3")
    match = re.search(r"^step tt temp=27\.0 vdd=3\.3: .*\bsettle_us=([-+0-9.eE]+)", text, re.M)
    assert match, f"no settle_us in the output of {step_command}:\n{text}"
    measured = float(match.group(1))
    assert abs(measured / predicted - 1.0) < TOL_SETTLE, (
        f"{step_command}: settle {measured:.4g} us against {predicted:.4g} us from the "
        f"loop gain of {loop_command} ({data})")
