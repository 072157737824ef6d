import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from laddroopsizer import designs, layout
from laddroopsizer.block import starting_design
from laddroopsizer.layout import top_cell
from laddroopsizer.layout.shapes import LayoutError
from laddroopsizer.optimise import evaluate, knobs, optimiser, targets
from laddroopsizer.optimise.evaluate import EvaluationError, Evaluator, Job
from laddroopsizer.optimise.search import Budget, BudgetSpent, Candidate

ROOT = Path(__file__).resolve().parents[1]
FOUND = targets.rows()
JOBS = evaluate.jobs()
TARGETS = targets.target_set(targets.TARGET_SET, FOUND)
STATES = {name: FOUND[name] for name in FOUND if name.endswith("_vout_op")}
START = knobs.of_design(starting_design())
KNOWN = knobs.of_design(designs.read(ROOT / "designs" / "known_point.toml"))

# figures well inside every limit, by row
GOOD = {
    "B1_vout_min": 1.80, "B1_vout_max": 1.80, "B2_iq": 40.0, "B3_phase_margin": 60.0, "P0_pm_no_load": 40.0,
    "B4_droop": 150.0, "R1_release_peak": 1.90, "B5_psrr_10k": 40.0, "U1_startup": 5.0, "U2_startup_peak": 1.85,
    "R2_return_droop": 150.0, "U3_startup_no_load_peak": 1.85,
}


class StandIn:
    """Bench runs that return set figures and count the calls."""

    def __init__(self, figures=None, fail=None):
        self.figures = dict(GOOD, **(figures or {}))
        self.fail = fail  # bench whose run fails
        self.calls = []

    def __call__(self, job, ldo, cells, folder, targets_, states, root=None):
        self.calls.append(job)
        if job.bench == self.fail:
            raise EvaluationError(f"{job.bench} at {job.where}: the log lacks vout_op")
        return {row: (job.where, self.figures[row]) for row in job.rows}


class ByCandidate:
    """Stand-in runs with figures of their own for each candidate, told apart by the folder that each is given."""

    def __init__(self, figures):
        self.runs = {label: StandIn(changes) for label, changes in figures.items()}

    def __call__(self, job, ldo, cells, folder, targets_, states, root=None):
        return self.runs[Path(folder).name](job, ldo, cells, folder, targets_, states, root)


def evaluator(tmp_path, limit=300, run=None):
    return Evaluator(TARGETS, STATES, Budget(limit), tmp_path, run=run or StandIn())


# KNOBS

def test_integer_knobs_stay_integer():
    point = knobs.from_vector([2.6, 13.4, 23.4, 12.26, 3.49, 4.1, 2.5, 1.7, 9.04, 2.2, 13.0, 49.6, 0.4])
    for knob in knobs.KNOBS:
        value = getattr(point, knob.name)
        assert isinstance(value, int) is knob.integer, knob.name
    assert (point.pass_mult, point.pair_half_nf, point.c_vrm_units, point.cff_units) == (3, 3, 50, 0)
    assert (point.pair_finger, point.divider_length) == (12.5, 9.0)
    ldo = knobs.design(point)
    assert ldo.ota.input_pair.nf == 6 and ldo.cff is None and ldo.floorplan == "packed"
    assert (ldo.ota.tail.w, ldo.ota.tail.nf) == (57.48, 6)


def test_points_past_the_bounds_are_held_to_them():
    point = knobs.from_vector([-5, 99, 0, 100.0, 9, 0.0, 0, 9, 0.0, 7, 1, 999, -1])
    assert (point.pass_mult, point.pass_nf, point.tail_ratio, point.pair_finger) == (2, 20, 1, 20.0)
    assert (point.divider_width, point.divider_length, point.c_vrm_units, point.cff_units) == (4, 1.3, 120, 0)


@pytest.mark.parametrize("change, message", [
    ({"pass_mult": 3.0}, "pass_mult must be a whole number"),
    ({"cc_units": 41}, "cc_units = 41 is outside 4 to 40"),
    ({"cc_units": 3}, "cc_units = 3 is outside"),
    ({"pair_finger": math.nan}, "pair_finger must be a finite number"),
    ({"tail_ratio": True}, "tail_ratio must be a finite number"),
])
def test_knobs_refuse_a_garbled_or_outside_value(change, message):
    with pytest.raises(knobs.KnobError, match=message):
        replace(START, **change)


def test_a_tail_taken_down_to_the_grid_reads_back_as_its_ratio():
    # 25 times the bias diode is 62.5 um, which no count of fingers up to 8 splits on the grid
    point = replace(KNOWN, tail_ratio=25)
    ldo = knobs.design(point)
    assert (ldo.ota.tail.w, ldo.ota.tail.nf) == (62.475, 7)
    assert knobs.of_design(ldo).tail_ratio == 25
    assert knobs.of_design(knobs.design(replace(KNOWN, tail_ratio=24))).tail_ratio == 24


def test_a_tail_that_no_ratio_draws_fails():
    ldo = knobs.design(KNOWN)
    odd = replace(ldo, ota=replace(ldo.ota, tail=replace(ldo.ota.tail, w=51.0)))
    with pytest.raises(knobs.KnobError, match="cannot express the tail"):
        knobs.of_design(odd)


def test_garbled_point_fails():
    with pytest.raises(knobs.KnobError, match="13 values, not 2"):
        knobs.from_vector([1, 2])
    with pytest.raises(knobs.KnobError, match="is not finite"):
        knobs.from_vector([math.nan] * 13)


def test_the_starts_are_expressed_by_the_knobs():
    assert KNOWN.label() == ("pass 5x20, tail 20, pair 20x8, mirror 10x4, divider 2:4 of 1.41/9, CC 13, C_VRM 50, CFF 5")
    ldo = knobs.design(KNOWN)
    known = designs.read(ROOT / "designs" / "known_point.toml")
    assert (ldo.pass_device, ldo.ota.tail, ldo.divider, ldo.cc, ldo.c_vrm, ldo.cff) == (
        known.pass_device, known.ota.tail, known.divider, known.cc, known.c_vrm, known.cff)
    assert knobs.design(START).ota.tail == starting_design().ota.tail
    assert START.tail_ratio == 2 and START.divider_width == 0


@pytest.mark.parametrize("ratio, width, fingers", [(2, 5.0, 1), (4, 10.0, 1), (5, 12.5, 2), (20, 50.0, 5),
                                                   (22, 55.0, 8), (23, 57.48, 6), (32, 80.0, 8)])
def test_tail_in_the_fewest_fingers_that_the_drawer_takes(ratio, width, fingers):
    assert knobs.tail(ratio) == (width, fingers)


def test_a_design_the_knobs_cannot_express_fails():
    ldo = starting_design()
    with pytest.raises(knobs.KnobError, match="the divider ratio"):
        knobs.of_design(replace(ldo, divider=replace(ldo.divider, lower=replace(ldo.divider.lower, units=3))))


def test_area_agrees_with_the_drawn_gds(tmp_path):
    ldo = knobs.design(KNOWN)
    paths = layout.write_gds(ldo, tmp_path)
    top = [cell for cell in gdstk.read_gds(str(paths[-1])).top_level() if cell.name == ldo.name][0]
    (x0, y0), (x1, y1) = top.bounding_box()
    drawn = (x1 - x0) * (y1 - y0)
    assert knobs.area(ldo) == pytest.approx(drawn, rel=1e-9)


def test_area_draws_each_subcell_once(drawer_calls):
    calls, _ = drawer_calls
    knobs.area(knobs.design(KNOWN))
    assert calls == {"draw_pass": 1, "draw_ota": 1, "draw_divider": 1, "draw_decap": 1}


# EVALUATION

def test_undrawable_candidate_is_refused_without_a_run(tmp_path, monkeypatch):
    def refuse(ldo, kit, subcells, column):
        raise LayoutError("no 2 um stripe fits")

    monkeypatch.setattr(top_cell, "draw_top", refuse)
    run = StandIn()
    judge = evaluator(tmp_path, run=run)
    candidate = judge.evaluate("c1", KNOWN)
    assert candidate.refused == "refused by the drawers: no 2 um stripe fits"
    assert (run.calls, judge.budget.used, candidate.met, judge.refused) == ([], 0, 0, 1)
    assert not judge.eligible(candidate)


def test_every_row_met_takes_every_job(tmp_path):
    run = StandIn()
    judge = evaluator(tmp_path, run=run)
    candidate = judge.evaluate("c1", KNOWN)
    assert candidate.met == len(TARGETS) and not candidate.unrun and not candidate.stopped
    assert judge.budget.used == len(run.calls) == len(JOBS) == candidate.runs


def test_budget_is_counted_exactly_and_stops_the_runs(tmp_path):
    run = StandIn()
    judge = evaluator(tmp_path, limit=4, run=run)
    candidate = judge.evaluate("c1", KNOWN)
    assert (len(run.calls), judge.budget.used, candidate.runs) == (4, 4, 4)
    assert candidate.stopped == "the budget is spent"
    assert "B1_vout_min" in candidate.unrun and "B5_psrr_10k" not in candidate.unrun
    with pytest.raises(BudgetSpent):
        judge.evaluate("c2", START)
    assert len(run.calls) == 4


def test_peer_search_stops_at_the_budget(tmp_path):
    run = StandIn({"B5_psrr_10k": 20.0})
    search = optimiser.PeerSearch(25, 1, tmp_path, log=lambda line: None, size=5)
    search.evaluator.run = run
    outcome = search.run()
    assert outcome.budget.used == len(run.calls) <= 25
    assert outcome.budget.left < len(JOBS)
    assert outcome.start.label == "start" and outcome.best is not None


def test_screened_search_stops_at_the_budget(tmp_path):
    run = StandIn({"B5_psrr_10k": 20.0})
    lines = []
    search = optimiser.ScreenedSearch(16, 1, tmp_path, log=lines.append, size=5, generations=1)
    search.evaluator.run = run
    outcome = search.run()
    assert outcome.budget.used == len(run.calls) == 16
    assert outcome.screen_runs == len([found for found in search.screened.values()
                                       if not isinstance(found, knobs.Refused)]) > 0
    assert lines[-1].startswith("run 16/16 ") and "the budget is spent" in lines[-1]


@pytest.mark.parametrize("row, inside, past", [
    ("B4_droop", 200.0, 200.01),
    ("B5_psrr_10k", 35.0, 34.99),
    ("P0_pm_no_load", 30.0, 29.99),
    ("B1_vout_min", 1.746, 1.7459),
])
def test_candidate_just_past_one_limit_is_rejected(tmp_path, row, inside, past):
    met = evaluator(tmp_path / "in", run=StandIn({row: inside})).evaluate("c1", KNOWN)
    missed = evaluator(tmp_path / "past", run=StandIn({row: past})).evaluate("c1", KNOWN)
    assert met.met == len(TARGETS)
    assert missed.met == len(TARGETS) - 1
    assert [verdict.target.name for verdict in missed.verdicts if not verdict.passed] == [row]


def test_candidate_that_loses_a_row_of_the_start_is_stopped_and_never_best(tmp_path):
    run = StandIn({"B4_droop": 201.0})
    judge = evaluator(tmp_path, run=run)
    judge.kept = {"B4_droop"}
    candidate = judge.evaluate("c1", KNOWN)
    assert candidate.stopped == "misses B4_droop, which the starting design meets"
    assert candidate.runs == 2 and not judge.eligible(candidate)


# Candidates a and b as (area, figures that differ from GOOD), and the runs that each takes when it is judged after
# the other, None when it runs every job
STOPS = {
    "equal rows at equal area": ((100000.0, {}), (100000.0, {}), {"a": 0, "b": 0}),
    "equal rows at 1 um2 less": ((100000.0, {}), (99999.0, {}), {"a": 0, "b": None}),
    "one row fewer at 1 um2 less": ((100000.0, {}), (99999.0, {"B4_droop": 201.0}), {"a": None, "b": 2}),
}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("case", list(STOPS))
def test_a_candidate_that_cannot_beat_the_best_is_stopped(tmp_path, case, order):
    first, second, runs = STOPS[case]
    points = {"a": KNOWN, "b": replace(KNOWN, cc_units=KNOWN.cc_units + 1)}  # one divider, so equal mismatch rows
    shown = {"a": first, "b": second}
    judge = evaluator(tmp_path, run=ByCandidate({label: figures for label, (_, figures) in shown.items()}))
    for label, (area, _) in shown.items():
        judge.areas[points[label]] = (knobs.design(points[label]), area)

    leader, follower = ["a", "b"][::order]
    best = judge.evaluate(leader, points[leader])
    assert best.runs == len(JOBS) and not best.stopped
    candidate = judge.evaluate(follower, points[follower], best)
    area, figures = shown[follower]
    most = len(TARGETS) - len(figures)
    if runs[follower] is None:
        assert (candidate.runs, candidate.stopped, candidate.met, judge.stopped) == (len(JOBS), "", most, 0)
    else:
        assert candidate.stopped == f"at most {most} rows met at {area:.0f} um2 cannot beat the best"
        assert (candidate.runs, judge.stopped) == (runs[follower], 1)
    assert judge.budget.used == best.runs + candidate.runs


@pytest.mark.parametrize("area, most, stopped", [(99999.0, 14, False), (100000.0, 14, True), (100001.0, 14, True),
                                                 (99999.0, 13, True), (200000.0, 15, False)])
def test_hopeless_weighs_rows_then_area(area, most, stopped):
    judge = Evaluator(TARGETS, STATES, Budget(1), Path("unused"), run=StandIn())
    best = Candidate("best", 100000.0)
    best.verdicts = [targets.judge(target, [("tt", GOOD.get(target.name, 1.80))]) for target in TARGETS]
    assert best.met == 14
    reason = judge.hopeless(area, [], most, best)
    assert reason == (f"at most {most} rows met at {area:.0f} um2 cannot beat the best" if stopped else "")
    assert judge.hopeless(area, [], 0, None) == ""


@pytest.mark.parametrize("fail", ["psrr", "regulation"])
def test_candidate_with_a_voided_run_is_rejected(tmp_path, fail):
    judge = evaluator(tmp_path, run=StandIn(fail=fail))
    candidate = judge.evaluate("c1", KNOWN)
    assert candidate.voided.startswith(f"{fail} at ")
    assert candidate.met == 0 and not judge.eligible(candidate)


def test_missing_figure_or_dead_state_voids_the_run(tmp_path, monkeypatch):
    job = JOBS[0]
    ldo = knobs.design(KNOWN)
    monkeypatch.setattr(evaluate.spice, "run", lambda text, folder: "vout_op = 1.8\n")
    with pytest.raises(EvaluationError, match="psrr at ss_hot vdd=2.4: .*lacks psrr_10k_db"):
        evaluate.run_job(job, ldo, [], tmp_path, TARGETS, STATES)
    monkeypatch.setattr(evaluate.spice, "run", lambda text, folder: "vout_op = -0.3\npsrr_10k_db = 40\n")
    with pytest.raises(EvaluationError, match="VOUT = -0.3 V at the operating point, a dead state"):
        evaluate.run_job(job, ldo, [], tmp_path, TARGETS, STATES)
    monkeypatch.setattr(evaluate.spice, "run", lambda text, folder: "vout_op = 1.8\npsrr_10k_db = 40\n")
    assert evaluate.run_job(job, ldo, [], tmp_path, TARGETS, STATES) == {"B5_psrr_10k": ("ss_hot vdd=2.4", 40.0)}


def test_plan_follows_the_target_set():
    without = [target for target in TARGETS if target.name not in ("R1_release_peak", "R2_return_droop")]
    jobs = evaluate.plan(without)
    assert len(jobs) == len(JOBS)
    assert [job.rows for job in jobs if job.parameters == (("delay", "10u"),)] == [("B4_droop",)]
    jobs = evaluate.plan([target for target in without if target.name != "B4_droop"])
    assert all(job.bench != "droop" for job in jobs)
    with pytest.raises(EvaluationError, match="no bench run feeds S2_psrr_10meg"):
        evaluate.plan(TARGETS + [targets.Target("S2_psrr_10meg", "psrr.psrr_10meg_db", minimum=15)])


# The hand-written list of runs that the binding conditions replaced, at commit 1229b45.
HAND_WRITTEN = (
    Job("psrr", "ss_hot", 2.4, ("B5_psrr_10k",)),
    Job("droop", "ss_hot", 2.4, ("B4_droop",)),
    Job("loop", "ss_cold", 2.4, ("P0_pm_no_load",), (("iload", "0"),)),
    Job("startup", "ff_hot", 2.4, ("U1_startup", "U2_startup_peak")),
    Job("startup", "ff_hot", 3.6, ("U3_startup_no_load_peak",), (("rload", "1T"),)),
    Job("startup", "ss_cold", 2.4, ("U3_startup_no_load_peak",), (("rload", "1T"),)),
    Job("quiescent", "ff_hot", 3.6, ("B2_iq",)),
    Job("loop", "ss_cold", 2.4, ("B3_phase_margin",), (("iload", "50u"),)),
    Job("regulation", "ss_cold", 2.4, ("B1_vout_min", "B1_vout_max")),
    Job("regulation", "ff_hot", 3.6, ("B1_vout_min", "B1_vout_max")),
    Job("droop", "ss_hot", 3.6, ("B4_droop", "R1_release_peak", "R2_return_droop"), (("delay", "10u"),)),
)


def test_binding_conditions_give_the_hand_written_runs():
    assert JOBS == list(HAND_WRITTEN)
    assert [job.folder for job in JOBS][-1] == "droop_ss_hot_3.6_delay_10u"
    assert evaluate.plan(TARGETS) == list(HAND_WRITTEN)


def test_rows_share_a_run_in_the_order_of_its_first_row():
    binding = (("R2_return_droop", "ss_hot", 3.6, {"delay": "10u"}), ("B4_droop", "ss_hot", 2.4),
               ("B4_droop", "ss_hot", 3.6, {"delay": "10u"}), ("B3_phase_margin", "ss_cold", 2.4, {"iload": "5m"}),
               ("P0_pm_no_load", "ss_cold", 2.4))
    assert evaluate.jobs(binding) == [
        Job("droop", "ss_hot", 3.6, ("R2_return_droop", "B4_droop"), (("delay", "10u"),)),
        Job("droop", "ss_hot", 2.4, ("B4_droop",)),
        Job("loop", "ss_cold", 2.4, ("B3_phase_margin",), (("iload", "5m"),)),
        Job("loop", "ss_cold", 2.4, ("P0_pm_no_load",), (("iload", "0"),)),
    ]


@pytest.mark.parametrize("entry, message", [
    (("B5_psrr_10k", "ss_hot", 3.0), "vdd 3 is not one that the row runs at"),
    (("R2_return_droop", "ss_hot", 3.6, {"delay": "5u"}), "delay 5u is not one that the row runs at"),
    (("R2_return_droop", "ss_hot", 3.6), "runs at delay .*, so the binding one must be named"),
    (("R1_release_peak", "ss_hot", 3.6, {"delay": "1u"}), "delay 1u is not the droop deck's default 10u"),
    (("P0_pm_no_load", "ss_cold", 2.4, {"iload": "50u"}), "iload 50u is not one that the row runs at"),
    (("B5_psrr_10k", "xx_cold", 2.4), "unknown corner 'xx_cold'"),
    (("B9_nothing", "ss_hot", 2.4), "no row B9_nothing"),
    (("B5_psrr_10k", "ss_hot"), "is not \\(row, corner, vdd\\)"),
])
def test_binding_that_the_row_does_not_allow_fails(entry, message):
    with pytest.raises(EvaluationError, match=message):
        evaluate.jobs((("B4_droop", "ss_hot", 2.4), entry))


def test_row_bound_twice_to_one_run_fails():
    with pytest.raises(EvaluationError, match="B4_droop is bound twice to droop at ss_hot vdd=3.6"):
        evaluate.jobs((("B4_droop", "ss_hot", 3.6), ("B4_droop", "ss_hot", 3.6)))


@pytest.mark.parametrize("width, length, passed", [(0.35, 1.3, False), (1.41, 9.0, True)])
def test_mismatch_rows_from_the_divider_units(width, length, passed):
    ldo = knobs.design(replace(KNOWN, divider_width=knobs.DIVIDER_WIDTHS.index(width), divider_length=length))
    figures = evaluate.mismatch_figures(ldo)
    verdict = targets.judge(FOUND["B1_mc_vout_min"], figures["B1_mc_vout_min"])
    assert verdict.passed is passed


def test_divider_sigma_of_the_starting_design():
    # 6.9% a unit, 6.0% on the ratio of 2 to 4 units, 0.6 V across RF1
    assert evaluate.divider_sigma(starting_design()) == pytest.approx(0.0358, abs=2e-4)


@pytest.mark.parametrize("length, passed", [(5.13, True), (5.12, False)])
def test_mismatch_bound_just_past_the_half_window(length, passed):
    # 3 sigma of 2:4 units of 0.35 um meets 54 mV at w l = (0.0464 x 0.866 x 0.6 V x 3 / 54 mV)^2 = 1.794 um2
    ldo = knobs.design(replace(START, divider_width=0, divider_length=length))
    for row in ("B1_mc_vout_min", "B1_mc_vout_max"):
        assert targets.judge(FOUND[row], evaluate.mismatch_figures(ldo)[row]).passed is passed


# COST

@pytest.mark.parametrize("order", [1, -1])
def test_cost_ranks_rows_missed_before_area_in_both_orders(order):
    few = optimiser.cost(13, 14, [-0.01], 150000)
    many = optimiser.cost(12, 14, [-0.01, -0.01], 50000)
    assert sorted([("few", few), ("many", many)][::order], key=lambda pair: pair[1])[0][0] == "few"


@pytest.mark.parametrize("order", [1, -1])
def test_cost_ranks_a_lost_row_of_the_start_last_in_both_orders(order):
    # B2 lost for R1 and R2 met must not rank before R1 and R2 missed with B2 kept
    lost = optimiser.cost(13, 14, [-12.0], 50000, lost=1)
    kept = optimiser.cost(12, 14, [-0.2, -1.3], 80000)
    assert sorted([("lost", lost), ("kept", kept)][::order], key=lambda pair: pair[1])[0][0] == "kept"


def test_design_file_reads_back_equal(tmp_path):
    ldo = knobs.design(KNOWN)
    path = tmp_path / "point.toml"
    path.write_text(designs.dumps(ldo, "# Generated by a test"))
    assert designs.read(path) == ldo


# RANKING

def ranked(tmp_path, *candidates):
    search = optimiser.PeerSearch(len(JOBS), 1, tmp_path, log=lambda line: None, size=5)
    search.candidates = list(candidates)
    return search.best()


def shown(label, area, droop=150.0, psrr=40.0, state=""):
    candidate = Candidate(label, area)
    candidate.verdicts = [targets.judge(FOUND["B4_droop"], [("tt", droop)]),
                          targets.judge(FOUND["B5_psrr_10k"], [("tt", psrr)])]
    candidate.voided = state
    return candidate


@pytest.mark.parametrize("order", [1, -1])
def test_more_rows_met_beats_a_smaller_area_in_both_orders(tmp_path, order):
    both, one = shown("both", 150000), shown("one", 90000, psrr=30.0)
    assert ranked(tmp_path, *[both, one][::order]).label == "both"


@pytest.mark.parametrize("order", [1, -1])
def test_smaller_area_wins_among_equals_in_both_orders(tmp_path, order):
    large, small = shown("large", 150000), shown("small", 149999, droop=199.0, psrr=35.5)
    assert ranked(tmp_path, *[large, small][::order]).label == "small"


@pytest.mark.parametrize("order", [1, -1])
def test_voided_candidate_is_never_best_in_both_orders(tmp_path, order):
    voided, none = shown("voided", 1000, state="psrr at tt: the log lacks psrr_10k_db"), shown("none", 200000, 250, 20)
    assert ranked(tmp_path, *[voided, none][::order]).label == "none"
    assert ranked(tmp_path, voided) is None


# COMMAND

@pytest.mark.parametrize("kind, extra", [(optimiser.PeerSearch, {}), (optimiser.ScreenedSearch, {"generations": 1})])
def test_a_given_start_is_benched_after_the_starting_design(tmp_path, kind, extra):
    given = tmp_path / "given.toml"
    given.write_text(designs.dumps(knobs.design(KNOWN), "# a start for this test"))
    run = StandIn()
    search = kind(2 * len(JOBS), 1, tmp_path / "runs", log=lambda line: None, size=5, starts=[given], **extra)
    search.evaluator.run = run
    outcome = search.run()
    assert [candidate.label for candidate in outcome.candidates][:2] == ["start", "given"]
    assert outcome.candidates[1].knobs == KNOWN and outcome.candidates[1].note == "a given start"
    assert outcome.budget.used == len(run.calls) == 2 * len(JOBS)


def test_a_start_that_the_knobs_cannot_express_fails(tmp_path):
    ldo = knobs.design(KNOWN)
    given = tmp_path / "odd.toml"
    given.write_text(designs.dumps(replace(ldo, ota=replace(ldo.ota, tail=replace(ldo.ota.tail, w=51.0))), "# odd"))
    with pytest.raises(optimiser.OptimiseError, match="odd.toml cannot be a start: the knobs cannot express the tail"):
        optimiser.start_points(extra=[given])
    with pytest.raises(Exception, match="does not exist"):
        optimiser.start_points(extra=[tmp_path / "missing.toml"])


def test_room_moves_a_limit_inwards_only():
    droop = targets.with_room(FOUND["B4_droop"], 3.0)
    window = targets.with_room(FOUND["regulation_vout_op"], 0.004)
    assert (droop.maximum, window.minimum, window.maximum) == (197.0, pytest.approx(1.75), pytest.approx(1.85))
    with pytest.raises(targets.TargetError, match="B4_droop: the room inside its limit must be a number of at least 0"):
        targets.with_room(FOUND["B4_droop"], -1.0)


def test_search_keeps_the_starting_designs_rows_by_their_own_limits(tmp_path):
    # 198.5 mV misses the search's room of 3 mV but meets B4's own 200 mV, so B4 is kept
    search = optimiser.PeerSearch(len(JOBS), 1, tmp_path, log=lambda line: None, size=5)
    search.evaluator.run = StandIn({"B4_droop": 198.5})
    search.bench_start()
    assert "B4_droop" in search.evaluator.kept
    assert not search.evaluator.eligible(search.candidates[0])


@pytest.mark.parametrize("peer", [False, True])
def test_optimise_command_with_a_budget_of_three_runs(tmp_path, peer):
    written = tmp_path / "optimised.toml"
    command = [sys.executable, "-m", "laddroopsizer", "optimise", "--budget", "3", "--seed", "1", "--population", "5",
               "--generations", "1", "--runs", str(tmp_path / "runs"), "--write", str(written)] + (["--peer"] if peer else [])
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    assert result.returncode == 0, result.stderr
    assert "run 3/3 start: area 112440 um2" in result.stdout
    assert "bench runs used: 3 of 3" in result.stdout
    assert written.read_text().startswith("# Generated by python3 -m laddroopsizer optimise --budget 3 --seed 1")
    assert designs.read(written) == knobs.design(START)


def test_optimise_command_names_its_given_starts_and_refuses_a_missing_one(tmp_path):
    written = tmp_path / "optimised.toml"
    base = [sys.executable, "-m", "laddroopsizer", "optimise", "--budget", "3", "--seed", "1", "--population", "5",
            "--generations", "1", "--runs", str(tmp_path / "runs"), "--write", str(written)]
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    result = subprocess.run(base + ["--start", "designs/neighbour.toml"], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 0, result.stderr
    assert "--start designs/neighbour.toml --population 5" in written.read_text().splitlines()[0]

    missing = subprocess.run(base + ["--start", str(tmp_path / "missing.toml")], cwd=ROOT, capture_output=True,
                             text=True, env=environment)
    assert missing.returncode != 0
    assert "missing.toml does not exist" in missing.stdout + missing.stderr
    assert "run 1/3" not in missing.stdout and "run 3/3" not in missing.stdout

