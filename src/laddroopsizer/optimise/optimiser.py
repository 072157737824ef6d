from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution
from scipy.stats import qmc

from .. import designs
from ..block import starting_design
from ..errors import LadderError
from ..model import screen as screen_module
from ..paths import DESIGNS
from . import knobs as knobs_module
from . import targets as targets_module
from .evaluate import Evaluator
from .offsets import Offsets
from .search import Budget, BudgetSpent

STARTS = ("known_point.toml", "known_point_no_cff.toml")  # besides the starting design
POPULATION = 20  # members of each differential evolution, starts included
INNER_GENERATIONS = 4  # of the search on the model between two rounds of bench runs
BATCH = 2  # candidates benched after each search on the model
IDLE_ROUNDS = 4  # rounds in a row that find nothing new to bench end the search
MISSED = 1e6  # cost of one row missed, above any area
MISSED_SHARE = 2e4  # cost of a miss as large as its limit, so that a far miss does not outweigh the area


class OptimiseError(LadderError):
    pass


@dataclass
class Outcome:
    candidates: list
    best: object  # Candidate or None
    budget: Budget
    start: object  # the starting design's Candidate
    screen_runs: int = 0  # ngspice runs of the model screen, apart from the bench runs
    screened: int = 0  # points the screen judged
    first_met: int | None = None  # bench runs used when a candidate first met every row of the target set
    offsets: list = field(default_factory=list)
    refused: int = 0
    stopped: int = 0
    first_counts: dict = field(default_factory=dict)  # rows met -> bench runs used when first reached
    history: list = field(default_factory=list)


def start_points(kit="sky130", extra=()):
    """(label, Knobs) of the starting design and the design points that the search starts from, then the design
    point files EXTRA."""
    points = [("start", knobs_module.of_design(starting_design(kit)))]
    for path in [DESIGNS / name for name in STARTS] + [Path(name) for name in extra]:
        try:
            points.append((path.stem, knobs_module.of_design(designs.read(path, kit))))
        except knobs_module.KnobError as error:
            raise OptimiseError(f"{path} cannot be a start: {error}") from None
    return points


def population(seed, given, size=POPULATION):
    """The first population: the given points, then a seeded Latin hypercube over the bounds."""
    if size < max(5, len(given)):
        raise OptimiseError(f"a population of {size} cannot hold the {len(given)} starts and needs at least 5 members")
    bounds = np.array(knobs_module.bounds())
    sampler = qmc.LatinHypercube(d=len(bounds), seed=seed)
    drawn = qmc.scale(sampler.random(size - len(given)), bounds[:, 0], bounds[:, 1])
    return np.array([point.vector() for point in given] + [list(row) for row in drawn])


def cost(candidate_met, rows, margins, area, lost=0):
    """A number to minimise that keeps the ranking: rows of the starting design lost first, then rows missed, then
    how far, then the area."""
    misses = sum(min(0.0, margin) for margin in margins)
    return MISSED * ((rows + 1) * lost + rows - candidate_met) - MISSED_SHARE * misses + area


def screened_margins(targets, figures):
    """{row: margin relative to its bound} of the rows that FIGURES holds."""
    return {target.name: target.margin(figures[target.name]) / target.scale() for target in targets
            if target.name in figures}


class Search:
    def __init__(self, budget, seed, folder, targets=None, log=print, root=None, kit="sky130", size=POPULATION,
                 generations=INNER_GENERATIONS, room=targets_module.ROOM, starts=()):
        self.size = size
        self.starts = tuple(starts)  # design point files started from besides STARTS
        self.points = start_points(kit, self.starts)  # read now, so that a bad file costs no run
        self.given = self.points[1 + len(STARTS):]
        self.generations = generations
        self.room = dict(room)
        found = targets_module.rows()
        self.limits = targets if targets is not None else targets_module.target_set(targets_module.TARGET_SET, found)
        self.targets = [targets_module.with_room(target, self.room.get(target.name, 0.0)) for target in self.limits]
        states = {name: found[name] for name in found if name.endswith("_vout_op")}
        self.budget = Budget(budget)
        self.seed = seed
        self.folder = Path(folder)
        self.log = log
        self.root = root
        self.kit = kit
        self.evaluator = Evaluator(self.targets, states, self.budget, self.folder / "bench", root, kit)
        self.candidates = []
        self.benched = {}  # Knobs -> Candidate
        self.start = None  # the starting design's Candidate
        self.history = []  # (bench runs used, candidate, best area then)
        self.first_met = None
        self.first_counts = {}  # rows met -> bench runs used when an eligible candidate first met that many
        self.spent = False

    # RANKING

    def acceptable(self, candidate):
        # the starting design keeps its own rows by definition, although it may miss the search's room
        return candidate is self.start or self.evaluator.eligible(candidate)

    def best(self):
        eligible = [candidate for candidate in self.candidates if self.acceptable(candidate)]
        return min(eligible, key=lambda candidate: candidate.key()) if eligible else None

    def bench(self, label, point, note=""):
        best = self.best()
        try:
            candidate = self.evaluator.evaluate(label, point, best)
        except BudgetSpent:
            self.spent = True
            self.log(f"run {self.budget.used}/{self.budget.limit} {label}: the budget is spent, the search ends")
            return None
        candidate.note = note
        self.spent = candidate.stopped == "the budget is spent"
        self.candidates.append(candidate)
        self.benched[point] = candidate
        if self.first_met is None and candidate.met == len(self.targets) and not candidate.unrun:
            self.first_met = self.budget.used
        self.count_rows(candidate)
        best = self.best()
        self.history.append((self.budget.used, candidate, best.area if best is not None else None))
        self.log(candidate.progress(self.budget, best))
        return candidate

    def count_rows(self, candidate):
        if self.acceptable(candidate) and not candidate.stopped:
            for count in range(1, candidate.met + 1):
                self.first_counts.setdefault(count, self.budget.used)

    def bench_start(self):
        label, point = self.points[0]
        start = self.bench(label, point)
        if start is None:
            raise OptimiseError("the budget ended before the starting design was judged on any row")
        self.start = start
        self.count_rows(start)
        limits = {target.name: target for target in self.limits}
        self.evaluator.kept = {verdict.target.name for verdict in start.verdicts
                               if limits[verdict.target.name].margin(verdict.value) >= 0}
        self.log(f"the starting design meets {', '.join(sorted(self.evaluator.kept)) or 'no row'}; the result must too, "
                 f"inside the search's room of {', '.join(f'{name} {room:g}' for name, room in sorted(self.room.items()))}")
        return start

    def bench_given(self):
        """Bench the points of the --start files after the starting design, so that a given start is judged
        whether or not the search would run it."""
        for label, point in self.given:
            if self.spent or self.budget.left <= 0:
                break
            if point not in self.benched:
                self.bench(label, point, "a given start")

    def outcome(self, start, **extra):
        return Outcome(candidates=self.candidates, best=self.best(), budget=self.budget, start=start,
                       first_met=self.first_met, refused=self.evaluator.refused, stopped=self.evaluator.stopped,
                       first_counts=dict(self.first_counts), history=list(self.history), **extra)


class ScreenedSearch(Search):
    """Differential evolution on the model, bench runs on the points that it ranks first."""

    CORNER = "ss_hot"  # where B4 and B5 bind; every screened row is read here and moved by its measured miss
    VDD = 2.4  # V

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.offsets = Offsets()
        self.screened = {}  # Knobs -> screen_module.Screen, or the error that voided the screen
        self.screen_runs = 0

    def screen(self, point):
        if point not in self.screened:
            try:
                ldo, _ = self.evaluator.drawn(point)
            except knobs_module.Refused as error:
                self.screened[point] = error
                return error
            self.screen_runs += 1
            try:
                self.screened[point] = screen_module.screen(ldo, self.CORNER, self.folder / "screen", self.root,
                                                            vdd=self.VDD)
            except screen_module.ScreenError as error:
                self.screened[point] = error
        return self.screened[point]

    def screen_cost(self, point):
        found = self.screen(point)
        if isinstance(found, Exception):
            return MISSED * (len(self.targets) + 1)
        _, area = self.evaluator.drawn(point)
        figures = self.offsets.corrected(found)
        figures.update({name: value for name, value in self.mismatch(point).items()})
        margins = screened_margins(self.targets, figures)
        met = sum(margin >= 0 for margin in margins.values()) + len(self.targets) - len(margins)
        lost = sum(margins[name] < 0 for name in self.evaluator.kept if name in margins)
        return cost(met, len(self.targets), margins.values(), area, lost)

    def mismatch(self, point):
        from .evaluate import mismatch_figures
        ldo, _ = self.evaluator.drawn(point)
        return {name: figures[0][1] for name, figures in mismatch_figures(ldo).items()}

    def inner(self, round_number, given):
        def objective(vector):
            return self.screen_cost(knobs_module.from_vector(vector))

        differential_evolution(
            objective, knobs_module.bounds(), integrality=knobs_module.integrality(), seed=self.seed + round_number,
            init=population(self.seed + round_number, given, self.size), maxiter=self.generations, polish=False, tol=0,
        )

    def queue(self):
        """Screened points not benched yet, the lowest screened cost first, none larger than a best that meets every row."""
        best = self.best()
        ceiling = best.area if best is not None and best.met == len(self.targets) else float("inf")
        waiting = []
        for point, found in self.screened.items():
            if point in self.benched or isinstance(found, Exception):
                continue
            _, area = self.evaluator.drawn(point)
            if area < ceiling:
                waiting.append((self.screen_cost(point), point))
        return [point for _, point in sorted(waiting, key=lambda pair: pair[0])]

    def carried(self, given):
        """The starts, the best benched point and the screen's best points so far, at most half the population."""
        best = self.best()
        chosen = list(given) + ([best.knobs] if best is not None and best.knobs not in given else [])
        ranked = sorted((self.screen_cost(point), point.vector(), point) for point in self.screened
                        if not isinstance(self.screened[point], Exception))
        for _, _, point in ranked:
            if len(chosen) >= self.size // 2:
                break
            if point not in chosen:
                chosen.append(point)
        return chosen

    def learn(self, point, candidate):
        found = self.screened.get(point)
        if isinstance(found, screen_module.Screen):
            for verdict in candidate.verdicts:
                if verdict.target.name in found.figures:
                    self.offsets.add(verdict.target.name, found.figures[verdict.target.name], verdict.value)

    def run(self):
        start = self.bench_start()
        self.screen(start.knobs)
        self.learn(start.knobs, start)
        self.bench_given()
        for label, point in self.given:
            if point in self.benched:
                self.screen(point)
                self.learn(point, self.benched[point])
        given = [point for _, point in self.points]
        idle = 0
        round_number = 0
        while not self.spent and self.budget.left > 0 and idle < IDLE_ROUNDS:
            round_number += 1
            self.inner(round_number, self.carried(given))
            waiting = self.queue()
            self.log(f"screen round {round_number}: {len(self.screened)} points screened in {self.screen_runs} op runs, "
                     f"{len(waiting)} waiting; offsets {', '.join(self.offsets.lines()) or 'none yet'}")
            if not waiting:
                idle += 1
                continue
            idle = 0
            for point in waiting[:BATCH]:
                candidate = self.bench(f"s{len(self.candidates)}", point)
                if candidate is None:
                    break
                self.learn(point, candidate)
        return self.outcome(start, screen_runs=self.screen_runs, screened=len(self.screened), offsets=self.offsets.lines())


class PeerSearch(Search):
    """scipy's differential evolution with every point judged by bench runs alone."""

    def bench_cost(self, point):
        if point in self.benched:
            candidate = self.benched[point]
        else:
            candidate = self.bench(f"p{len(self.candidates)}", point)
            if candidate is None:
                raise BudgetSpent("the budget is spent")
        if candidate.voided or candidate.refused:
            return MISSED * (len(self.targets) + 1)
        margins = [verdict.margin / verdict.target.scale() for verdict in candidate.verdicts]
        lost = sum(not verdict.passed for verdict in candidate.verdicts if verdict.target.name in self.evaluator.kept)
        return cost(candidate.met, len(self.targets), margins, candidate.area, lost)

    def run(self):
        start = self.bench_start()
        self.bench_given()
        given = [point for _, point in self.points]

        def objective(vector):
            return self.bench_cost(knobs_module.from_vector(vector))

        try:
            differential_evolution(
                objective, knobs_module.bounds(), integrality=knobs_module.integrality(), seed=self.seed,
                init=population(self.seed, given, self.size), maxiter=1000, polish=False, tol=0,
            )
        except BudgetSpent:
            pass
        return self.outcome(start)


def summary(outcome, targets, limits):
    best = outcome.best
    lines = [f"bench runs used: {outcome.budget.used} of {outcome.budget.limit}"]
    if outcome.screen_runs:
        lines.append(f"screen op runs: {outcome.screen_runs} for {outcome.screened} points, counted apart from the bench runs")
    lines.append(f"candidates benched: {len(outcome.candidates)}, undrawable {outcome.refused}, stopped early {outcome.stopped}")
    lines.append("first point meeting the target set: " +
                 (f"after {outcome.first_met} bench runs" if outcome.first_met is not None else "none"))
    counts = ", ".join(f"{count} after {runs}" for count, runs in sorted(outcome.first_counts.items()))
    lines.append(f"rows met by an eligible candidate, first reached after so many bench runs: {counts or 'none'}")
    if best is None:
        lines.append("no candidate meets every row that the starting design meets")
        return lines
    lines.append(f"best {best.label}: area {best.area:.0f} um2, {best.met} of {len(targets)} rows met")
    lines.append(f"  knobs: {best.knobs.label()}")
    own = {target.name: target for target in limits}
    for verdict in best.verdicts:
        lines.append(f"  {verdict.line()}, {own[verdict.target.name].margin(verdict.value):+.4g} to the row's limit")
    for name in best.unrun:
        lines.append(f"  {name} not run")
    return lines


def history_csv(outcome):
    """One line per benched candidate: runs used after it, its rows met, area, the best area then, and its knobs."""
    lines = ["runs,label,met,judged,area_um2,best_area_um2,state,knobs"]
    for used, candidate, best_area in outcome.history:
        state = "refused" if candidate.refused else "voided" if candidate.voided else "stopped" if candidate.stopped else "complete"
        best_text = f"{best_area:.0f}" if best_area is not None else ""
        knobs = candidate.knobs.label() if candidate.knobs is not None else ""
        lines.append(f"{used},{candidate.label},{candidate.met},{len(candidate.verdicts)},{candidate.area:.0f},{best_text},"
                     f"{state},\"{knobs}\"")
    return "\n".join(lines) + "\n"
