# ==========================================================================
# test_startup_sweep.py  choice and report of the start-up study
# ==========================================================================

import json

import pytest

from slicebias.analysis import startup_sweep as sweep
from slicebias.verify.figures import FigureError


def entry(label, **changes):
    values = {"label": label, "change": label, "t_settle": 15.0, "t_where": "ss temp=125 vdd=3.0",
              "sensitivity": 0.04, "s_where": "ff temp=-40", "start_error": 0.01,
              "e_where": "ff temp=-40 vdd=3.6", "noise": 3.6, "n_where": "ss temp=125 vdd=3.0",
              "phase_margin": 66.0, "p_where": "fs temp=125", "overshoot": 2.7,
              "o_where": "fs temp=125", "kick_settle": 0.9, "k_where": "ff temp=-40",
              "spread": 0.021, "step_dip": 1.6, "d_where": "ss temp=-40", "failure": ""}
    values.update(changes)
    return values


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choice_takes_the_larger_least_margin(order):
    slow = entry("base", t_settle=19.0)
    fast = entry("cf_1p", t_settle=12.0)
    results = [(slow, fast)[index] for index in order]
    value, label = sweep.choose(results)
    assert label == "cf_1p"
    assert value == pytest.approx(min((20 - 12) / 20, (0.1 - 0.04) / 0.1, (5 - 3.6) / 5),
                                  rel=1e-9)


@pytest.mark.parametrize("changes", [{"t_settle": 20.01}, {"sensitivity": 0.1001},
                                     {"phase_margin": 59.9}, {"overshoot": 15.1},
                                     {"kick_settle": 1.31}, {"spread": 0.0267},
                                     {"step_dip": 5.01},
                                     {"noise": None}])
def test_a_missed_or_unmeasured_row_is_never_chosen(changes):
    assert sweep.score(entry("base", **changes)) is None
    assert sweep.choose([entry("base", **changes), entry("cf_1p")])[1] == "cf_1p"


def test_nothing_to_choose_fails():
    with pytest.raises(FigureError):
        sweep.choose([entry("base", t_settle=25.0)])


def test_miller_variant_is_never_chosen():
    faster = entry("miller_0p3_r100k", t_settle=5.0)
    assert sweep.choose([faster, entry("base")])[1] == "base"
    assert "stability not judged" in sweep.misses(faster)


def test_unknown_variant_is_never_chosen():
    with pytest.raises(FigureError):
        sweep.choose([entry("nokit_variant")])


def test_misses_names_the_rows():
    assert sweep.misses(entry("base", t_settle=21.0, phase_margin=50.0)) == "startup, phase margin"
    assert sweep.misses(entry("base")) == "none"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_in_both_orders(order):
    found = [(("tt", "temp=27"), [1.0]), (("ss", "temp=125"), [3.0, 2.0])]
    found = dict(found[index] for index in order)
    assert sweep.worst(found, max) == (3.0, "ss temp=125")
    assert sweep.worst(found, min) == (1.0, "tt temp=27")


def test_report_without_results_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "RESULTS", tmp_path / "results.json")
    monkeypatch.setattr(sweep, "BUDGET", tmp_path / "budget.json")
    assert sweep.main(["report", "--doc", str(tmp_path / "study.md")]) == 2
    (tmp_path / "results.json").write_text("{not json")
    (tmp_path / "budget.json").write_text("{}")
    with pytest.raises(json.JSONDecodeError):
        sweep.main(["report", "--doc", str(tmp_path / "study.md")])
