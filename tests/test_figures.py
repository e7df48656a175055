# ==========================================================================
# test_figures.py  bench figures held over corners
# ==========================================================================

import pytest

from slicebias.verify import figures
from slicebias.verify.figures import FigureError, Point

RUN = """\
loop tt temp=-40.0: loop_pm=75.039, loop_gain_db=34.823, loop_fc_khz=406.72
loop ss temp=-40.0: loop_pm=61.5, loop_gain_db=35.31, loop_fc_khz=353.98
Not a sign-off. Schematic of ptat_ref; runs in build/signoff/ptat.sim.loop/spec
"""


def test_output_is_read_per_corner():
    found = figures.parse_run(RUN, "loop", "loop_pm")
    assert found == {("tt", "temp=-40.0"): [75.039], ("ss", "temp=-40.0"): [61.5]}


def test_range_gives_both_ends():
    text = "supply tt temp=27: sensitivity=0.01, offset_mv=-0.18..-0.06\n"
    assert figures.parse_run(text, "supply", "offset_mv")[("tt", "temp=27")] == [-0.18, -0.06]


@pytest.mark.parametrize("text", [
    "loop tt temp=-40.0: the command of bench loop exited with 2: loop_gain: error\n",
    "loop tt temp=-40.0: loop_gain_db=34.8, loop_fc_khz=406.7\n",
    "loop tt temp=-40.0: loop_pm=seventy\n",
    "loop tt temp=-40.0: loop_pm=nan\n",
])
def test_failed_or_garbled_run_is_refused(text):
    with pytest.raises(FigureError):
        figures.parse_run(text, "loop", "loop_pm")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_value_is_the_worst_for_a_minimum(order):
    points = [Point("tt", "27", (70.0,)), Point("ss", "27", (62.0,))]
    points = [points[index] for index in order]
    verdict = figures.judge(points, minimum=60.0)
    assert verdict.passed and verdict.worst == 62.0 and verdict.where == "ss temp=27"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_greatest_value_is_the_worst_for_a_maximum(order):
    points = [Point("tt", "27", (0.1,)), Point("ff", "125", (0.3,))]
    points = [points[index] for index in order]
    verdict = figures.judge(points, maximum=0.316)
    assert verdict.passed and verdict.worst == 0.3 and verdict.where == "ff temp=125"


def test_value_just_past_the_minimum_fails():
    assert not figures.judge([Point("tt", "27", (59.99,))], minimum=60.0).passed
    assert figures.judge([Point("tt", "27", (60.0,))], minimum=60.0).passed


def test_value_just_past_the_maximum_fails():
    assert not figures.judge([Point("tt", "27", (0.3161,))], maximum=0.316).passed


def test_nothing_to_judge_fails():
    with pytest.raises(FigureError):
        figures.judge([], minimum=60.0)
    with pytest.raises(FigureError):
        figures.judge([Point("tt", "27", (1.0,))])


def test_missing_corner_fails(monkeypatch, tmp_path):
    config = tmp_path / "two.toml"
    config.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss"\n')

    class Result:
        returncode = 0
        stdout = "loop tt temp=27.0: loop_pm=70.0\n"
        stderr = ""

    monkeypatch.setattr(figures.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(FigureError, match="ss temp=27"):
        figures.collect(str(config), "loop", "loop_pm", ["27"])
