import math
from dataclasses import dataclass, replace
from pathlib import Path

from .. import benches, corners, loop, spec, spice
from ..errors import LadderError
from . import knobs as knobs_module
from .search import BudgetSpent, Candidate
from .targets import TargetError, judge

UNIT_MISMATCH = 0.0464  # relative sigma of one res_xhigh_po body times sqrt(w l in um2), from the kit
SIGMAS = 3
MISMATCH_ROWS = ("B1_mc_vout_min", "B1_mc_vout_max")
MISMATCH_WHERE = f"{SIGMAS} sigma of the divider's mismatch"
STATE_ROW = "{bench}_vout_op"  # the row that holds a bench's operating point in the B1 window


@dataclass(frozen=True)
class Job:
    """One bench run at the corner and supply where its rows bind."""
    bench: str
    corner: str
    vdd: float
    rows: tuple  # target rows that read this run
    parameters: tuple = ()  # (name, value) pairs of the deck's parameters

    @property
    def where(self):
        extra = "".join(f" {name}={value}" for name, value in self.parameters)
        return f"{self.corner} vdd={self.vdd:g}{extra}"

    @property
    def folder(self):
        extra = "".join(f"_{name}_{value}" for name, value in self.parameters)
        return f"{self.bench}_{self.corner}_{self.vdd:g}{extra}"


# BINDING CONDITIONS
# From the sign-off of the starting design and the schematic study of the known point, cheap runs and
# likely misses first, so that a candidate that cannot win is stopped early.
# U3 binds at ss_cold for the blocks without C_VRM that the first searches found, and B4 at 3.6 V as often as at 2.4 V.
# B4 and R1 name the droop deck's default delay, so that they share R2's run.
BINDING = (
    ("B5_psrr_10k", "ss_hot", 2.4),
    ("B4_droop", "ss_hot", 2.4),
    ("P0_pm_no_load", "ss_cold", 2.4),
    ("U1_startup", "ff_hot", 2.4),
    ("U2_startup_peak", "ff_hot", 2.4),
    ("U3_startup_no_load_peak", "ff_hot", 3.6),
    ("U3_startup_no_load_peak", "ss_cold", 2.4),
    ("B2_iq", "ff_hot", 3.6),
    ("B3_phase_margin", "ss_cold", 2.4, {"iload": "50u"}),
    ("B1_vout_min", "ss_cold", 2.4),
    ("B1_vout_max", "ss_cold", 2.4),
    ("B1_vout_min", "ff_hot", 3.6),
    ("B1_vout_max", "ff_hot", 3.6),
    ("B4_droop", "ss_hot", 3.6, {"delay": "10u"}),
    ("R1_release_peak", "ss_hot", 3.6, {"delay": "10u"}),
    ("R2_return_droop", "ss_hot", 3.6, {"delay": "10u"}),
)
STATES = ("regulation", "quiescent", "loop", "psrr", "droop")  # benches that print vout_op


class EvaluationError(LadderError):
    pass


def jobs(binding=BINDING, found=None):
    """The bench runs of the rows at their binding conditions, in the order of each run's first row.

    Rows of one bench at the same corner, supply and parameters share a run.
    """
    found = spec.read() if found is None else found
    runs = {}
    for entry in binding:
        if len(entry) not in (3, 4):
            raise EvaluationError(f"binding {entry} is not (row, corner, vdd) with an optional table of parameters")
        name, corner, vdd = entry[:3]
        named = entry[3] if len(entry) == 4 else {}
        try:
            bound = found.binding(name, corner, vdd, named)
        except (spec.SpecError, corners.CornerError) as error:
            raise EvaluationError(f"the binding conditions: {error}") from None
        key = (bound.row.bench, bound.corner, bound.vdd, bound.parameters)
        rows = runs.setdefault(key, [])
        if name in rows:
            raise EvaluationError(f"{name} is bound twice to {bound.row.bench} at {corner} vdd={bound.vdd:g}")
        rows.append(name)
    return [Job(bench, corner, vdd, tuple(rows), parameters) for (bench, corner, vdd, parameters), rows in runs.items()]


def plan(targets, runs=None):
    """The jobs that feed at least one row of the target set, each with only those rows."""
    runs = jobs() if runs is None else runs
    names = {target.name for target in targets}
    fed = {row for job in runs for row in job.rows} | set(MISMATCH_ROWS)
    unfed = sorted(names - fed)
    if unfed:
        raise EvaluationError(f"no bench run feeds {', '.join(unfed)}")
    chosen = []
    for job in runs:
        rows = tuple(row for row in job.rows if row in names)
        if rows:
            chosen.append(replace(job, rows=rows))
    return chosen


def divider_sigma(ldo):
    """Sigma of VOUT in V from the mismatch of the divider's units, the error that the B1 mismatch rows see."""
    unit = ldo.divider.upper
    each = UNIT_MISMATCH / math.sqrt(unit.w * unit.l)
    ratio = each * math.sqrt(1 / ldo.divider.upper.units + 1 / ldo.divider.lower.units)
    return (ldo.vout_target - ldo.vref) * ratio


def mismatch_figures(ldo):
    spread = SIGMAS * divider_sigma(ldo)
    return {"B1_mc_vout_min": [(MISMATCH_WHERE, ldo.vout_target - spread)],
            "B1_mc_vout_max": [(MISMATCH_WHERE, ldo.vout_target + spread)]}


def run_job(job, ldo, cells, folder, targets, states, root=None):
    """{row: (where, value)} of one job; a failed run, a missing figure or a dead state raises EvaluationError."""
    figures = {target.name: target.figure.split(".", 1)[1] for target in targets if target.name in job.rows}
    names = sorted(set(figures.values()) - {"pm_deg"})
    if job.bench in STATES:
        names.append("vout_op")
    parameters = {"vdd": job.vdd, **dict(job.parameters)}
    run_folder = Path(folder) / job.folder
    try:
        text = benches.deck(job.bench, corners.corner(job.corner), cells, parameters, root=root)
        log = spice.run(text, run_folder)
        values = spice.parse(log, names)
        if job.bench == "loop":
            values.update(spice.parse("\n".join(loop.report(run_folder)), ["pm_deg"]))
    except (benches.BenchError, spice.SpiceError, loop.LoopError) as error:
        raise EvaluationError(f"{job.bench} at {job.where}: {error}") from None
    if "vout_op" in values:
        state = states[STATE_ROW.format(bench=job.bench)]
        try:
            if not judge(state, [(job.where, values["vout_op"])]).passed:
                raise EvaluationError(f"{job.bench} at {job.where}: VOUT = {values['vout_op']:.4g} V at the operating "
                                      "point, a dead state")
        except TargetError as error:
            raise EvaluationError(str(error)) from None
    return {row: (job.where, values[name]) for row, name in figures.items()}


class Evaluator:
    """Bench runs of candidates on their schematic, one folder each, every run taken from the budget before it starts."""

    def __init__(self, targets, states, budget, folder, root=None, kit="sky130", run=run_job):
        self.run = run  # run_job, or a stand-in for the tests
        self.targets = list(targets)
        self.states = states
        self.budget = budget
        self.folder = Path(folder)
        self.root = root
        self.kit = kit
        self.jobs = plan(self.targets)
        self.kept = set()  # rows that the starting design meets, which the result must meet too
        self.refused = 0
        self.stopped = 0
        self.areas = {}

    def drawn(self, point):
        """The design and its drawn area, or Refused, without a run."""
        if point not in self.areas:
            try:
                ldo = knobs_module.design(point, self.kit)
                self.areas[point] = (ldo, knobs_module.area(ldo))
            except knobs_module.Refused as error:
                self.areas[point] = error
        found = self.areas[point]
        if isinstance(found, Exception):
            raise found
        return found

    def eligible(self, candidate):
        """Neither voided nor refused, and meets every row that the starting design meets."""
        if candidate.voided or candidate.refused:
            return False
        passed = {verdict.target.name for verdict in candidate.verdicts if verdict.passed}
        return self.kept <= passed

    def hopeless(self, area, verdicts, left, best):
        """Why the candidate cannot become the result, from what it has shown so far; empty while it can."""
        lost = sorted(verdict.target.name for verdict in verdicts if verdict.target.name in self.kept and not verdict.passed)
        if lost:
            return f"misses {', '.join(lost)}, which the starting design meets"
        if best is None:
            return ""
        most = sum(verdict.passed for verdict in verdicts) + left
        if most < best.met or (most == best.met and area >= best.area):
            return f"at most {most} rows met at {area:.0f} um2 cannot beat the best"
        return ""

    def evaluate(self, label, point, best=None):
        """A Candidate from the bench runs of the knobs POINT; BEST, when given, lets a losing candidate stop early."""
        candidate = Candidate(label, 0.0, knobs=point)
        try:
            ldo, candidate.area = self.drawn(point)
        except knobs_module.Refused as error:
            candidate.refused = str(error)
            self.refused += 1
            return candidate
        folder = self.folder / label
        cells = benches.schematic_cells(ldo, folder / "views")
        figures = {name: list(found) for name, found in mismatch_figures(ldo).items()
                   if name in {target.name for target in self.targets}}
        runs = 0
        done = len(self.jobs)
        for index, job in enumerate(self.jobs):
            decided = self.decided(figures, self.jobs[index:])
            left = len(self.targets) - len(decided)
            reason = self.hopeless(candidate.area, decided, left, best)
            if reason:
                candidate.stopped = reason
                self.stopped += 1
                done = index
                break
            try:
                self.budget.spend(1)
            except BudgetSpent:
                if not runs:
                    raise
                candidate.stopped = "the budget is spent"
                done = index
                break
            runs += 1
            try:
                found = self.run(job, ldo, cells, folder, self.targets, self.states, self.root)
            except EvaluationError as error:
                candidate.voided = str(error)
                candidate.runs = runs
                return candidate
            for row, figure in found.items():
                figures.setdefault(row, []).append(figure)
        candidate.runs = runs
        candidate.verdicts = self.decided(figures, self.jobs[done:])
        judged = {verdict.target.name for verdict in candidate.verdicts}
        candidate.unrun = [target.name for target in self.targets if target.name not in judged]
        return candidate

    def decided(self, figures, pending_jobs):
        """Verdicts of the rows that no pending job feeds any more, and of those already missed, since a row's
        verdict is its worst figure."""
        waiting = {row for job in pending_jobs for row in job.rows}
        found = []
        for target in self.targets:
            if target.name not in figures:
                continue
            verdict = judge(target, figures[target.name])
            if target.name not in waiting or not verdict.passed:
                found.append(verdict)
        return found
