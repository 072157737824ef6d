from dataclasses import dataclass, field

from ..errors import LadderError
from .targets import worst


class BudgetSpent(LadderError):
    pass


class Budget:
    """Bench runs counted against a fixed limit."""

    def __init__(self, limit):
        if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
            raise LadderError(f"the budget is a whole number of bench runs, at least 1, not {limit!r}")
        self.limit = limit
        self.used = 0

    @property
    def left(self):
        return self.limit - self.used

    def spend(self, runs):
        """Take RUNS from the budget before they start, or raise when they do not fit."""
        if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
            raise LadderError(f"a spend is a whole number of runs, not {runs!r}")
        if runs > self.left:
            raise BudgetSpent(f"{runs} more runs do not fit: {self.used} of {self.limit} are used")
        self.used += runs


@dataclass
class Candidate:
    label: str
    area: float  # um2 of the drawn top cell
    verdicts: list = field(default_factory=list)
    voided: str = ""  # why no verdict was made, when a run gave no figure
    knobs: object = None
    refused: str = ""  # why the design cannot be drawn, found before any run
    stopped: str = ""  # why the runs stopped before every row was judged
    runs: int = 0  # bench runs spent on it
    unrun: list = field(default_factory=list)  # rows without a verdict, each counted as missed
    note: str = ""  # how the candidate came to be benched, such as a given start

    @property
    def met(self):
        return 0 if self.voided or self.refused else sum(verdict.passed for verdict in self.verdicts)

    def key(self):
        # a refused or voided candidate last, then more rows met first, then the smaller area
        return (bool(self.voided or self.refused), -self.met, self.area)

    def progress(self, budget, best):
        if self.refused:
            state = f"undrawable: {self.refused}"
        elif self.voided:
            state = f"voided: {self.voided}"
        else:
            judged = len(self.verdicts) + len(self.unrun)
            state = f"met {self.met}/{judged}"
            if self.verdicts:
                state += f", worst {worst(self.verdicts).line()}"
            if self.stopped:
                state += f"; stopped after {self.runs} runs: {self.stopped}"
        if self.note:
            state += f" ({self.note})"
        lead = "none yet" if best is None else f"{best.label} at {best.area:.0f} um2 with {best.met} met"
        return f"run {budget.used}/{budget.limit} {self.label}: area {self.area:.0f} um2, {state}; best {lead}"

