import math

import pytest

from laddroopsizer.errors import LadderError
from laddroopsizer.optimise import targets
from laddroopsizer.optimise.search import Budget, BudgetSpent, Candidate
from laddroopsizer.optimise.targets import Target, TargetError
from laddroopsizer.spec import SpecError

DROOP = Target("B4_droop", "droop.droop_mv", maximum=200)
PSRR = Target("B5_psrr_10k", "psrr.psrr_10k_db", minimum=35)
WINDOW = Target("B1", "regulation.vout_min", minimum=1.746, maximum=1.854)


# LIMITS

@pytest.mark.parametrize("target, value, passed", [
    (DROOP, 199.9, True), (DROOP, 200.0, True), (DROOP, 200.1, False),
    (PSRR, 35.01, True), (PSRR, 34.99, False),
    (WINDOW, 1.7461, True), (WINDOW, 1.7459, False), (WINDOW, 1.8539, True), (WINDOW, 1.8541, False),
])
def test_just_inside_and_just_past_each_bound(target, value, passed):
    assert targets.judge(target, [("tt:3V", value)]).passed is passed


def test_window_margin_is_the_nearer_bound():
    assert WINDOW.margin(1.75) == pytest.approx(0.004)
    assert WINDOW.margin(1.85) == pytest.approx(0.004)


@pytest.mark.parametrize("order", [1, -1])
def test_judge_keeps_the_worst_in_both_orders(order):
    figures = [("ss_hot:2.4V", 222.0), ("tt:3V", 160.0)][::order]
    verdict = targets.judge(DROOP, figures)
    assert (verdict.where, verdict.value, verdict.margin) == ("ss_hot:2.4V", 222.0, pytest.approx(-22.0))


@pytest.mark.parametrize("figures, message", [
    ([], "no figure was measured"),
    ([("tt:3V", 150.0), ("ss_hot:2.4V", None)], "ss_hot:2.4V gave no figure"),
    ([("tt:3V", math.nan)], "tt:3V gave no figure"),
    ([("tt:3V", math.inf)], "gave no figure"),
    ([("tt:3V", "150")], "gave no figure"),
])
def test_missing_or_voided_figure_fails(figures, message):
    with pytest.raises(TargetError, match=message):
        targets.judge(DROOP, figures)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_is_picked_relative_to_its_bound(order):
    # 10 mV over 200 mV is 5%, 1 dB under 35 dB under 3%
    verdicts = [targets.judge(DROOP, [("tt", 210.0)]), targets.judge(PSRR, [("tt", 34.0)])][::order]
    assert targets.worst(verdicts).target.name == "B4_droop"


def test_target_needs_a_bound_and_a_bench_figure():
    with pytest.raises(TargetError, match="neither"):
        Target("X", "droop.droop_mv")
    with pytest.raises(TargetError, match="not BENCH.NAME"):
        Target("X", "droop_mv", maximum=1)
    with pytest.raises(TargetError, match="finite"):
        Target("X", "droop.droop_mv", maximum=math.nan)


# ROWS

def test_rows_of_the_project():
    found = targets.rows()
    assert found["B4_droop"] == Target("B4_droop", "droop.droop_mv", maximum=200)
    assert found["B1_mc_vout_min"].samples == 40
    assert "S1_z11_peak" not in found and "S3_noise" not in found and "B6_area" in found
    assert list(found)[:2] == ["B1_vout_min", "B1_vout_max"] and "R2_return_droop" in found


def test_target_set_names_known_rows():
    found = targets.rows()
    assert [target.name for target in targets.target_set(["B5_psrr_10k", "B2_iq"], found)] == ["B5_psrr_10k", "B2_iq"]
    with pytest.raises(TargetError, match="no file holds: B9"):
        targets.target_set(["B2_iq", "B9"], found)


def test_rows_of_a_configuration_and_its_include(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "A"\nfigure = "b.c"\nmin = 1\n')
    path = tmp_path / "config.toml"
    path.write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "B"\nfigure = "b.d"\nmax = 2\n'
                    '[[spec]]\nname = "S"\nfigure = "b.e"\nmax = 2\nstretch = true\n')
    assert targets.rows(path) == {"A": Target("A", "b.c", minimum=1), "B": Target("B", "b.d", maximum=2)}


def test_row_written_twice_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "A"\nfigure = "b.c"\nmax = 1\n[[spec]]\nname = "A"\nfigure = "b.d"\nmax = 2\n')
    with pytest.raises(SpecError, match="row A is written twice"):
        targets.rows(path)


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("[[spec]\nname =", "is not TOML")])
def test_missing_or_garbled_rows_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpecError, match=message):
        targets.rows(path)


# BUDGET

def test_budget_counts_exactly_and_stops():
    budget = Budget(5)
    budget.spend(3)
    budget.spend(2)
    assert (budget.used, budget.left) == (5, 0)
    with pytest.raises(BudgetSpent, match="1 more runs do not fit: 5 of 5"):
        budget.spend(1)
    assert budget.used == 5


def test_spend_past_the_budget_takes_nothing():
    budget = Budget(4)
    budget.spend(3)
    with pytest.raises(BudgetSpent):
        budget.spend(2)
    assert budget.used == 3


@pytest.mark.parametrize("limit", [0, -1, 2.5, True, "300"])
def test_garbled_budget_fails(limit):
    with pytest.raises(LadderError, match="whole number"):
        Budget(limit)


@pytest.mark.parametrize("runs", [0, -2, 1.0, True])
def test_garbled_spend_fails(runs):
    with pytest.raises(LadderError, match="whole number"):
        Budget(3).spend(runs)


# CANDIDATES

def candidate(label, area, droop, psrr):
    found = Candidate(label, area)
    found.verdicts = [targets.judge(DROOP, [("tt", droop)]), targets.judge(PSRR, [("tt", psrr)])]
    return found


def test_candidate_just_past_one_limit_meets_one_row_less():
    assert candidate("edge", 1, 200.0, 35.0).met == 2
    assert candidate("past", 1, 200.01, 35.0).met == 1


def test_voided_or_refused_candidate_meets_nothing():
    voided = candidate("voided", 1, 100.0, 40.0)
    voided.voided = "psrr at tt: the log lacks psrr_10k_db"
    refused = candidate("refused", 1, 100.0, 40.0)
    refused.refused = "no 2 um stripe fits"
    assert (voided.met, refused.met) == (0, 0)


def test_progress_line_names_the_runs_area_and_worst_row():
    budget = Budget(300)
    budget.spend(12)
    one = candidate("c3", 150000, 210, 36)
    line = one.progress(budget, one)
    assert line.startswith("run 12/300 c3: area 150000 um2, met 1/2, worst B4_droop MISS: 210 at tt")
