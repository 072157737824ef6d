import math
from dataclasses import dataclass

from .. import spec
from ..errors import LadderError
from ..paths import CONFIG

# The rows that the optimiser must meet, the one place to change them.
TARGET_SET = (
    "B1_vout_min", "B1_vout_max", "B1_mc_vout_min", "B1_mc_vout_max", "B2_iq", "B3_phase_margin", "P0_pm_no_load",
    "B4_droop", "R1_release_peak", "B5_psrr_10k", "U1_startup", "U2_startup_peak", "R2_return_droop",
    "U3_startup_no_load_peak",
)


# Room that the search keeps inside a limit: the larger shift of two results from their schematic to their
# extracted layout (B4 +1.9 and +1.96 mV, B5 -0.53 and -0.55 dB, P0 -2.6 and -1.6 deg, U2 +3 and +2.9 mV, U3 +6
# and +5 mV), with B4's share of the MIM overlap that the extraction counts twice (+1.18 mV on the known point)
# added, rounded up to a whole mV, dB or degree, and to 10 mV for U2 and U3. The rows' own limits are kept for the
# starting design's rows and in every report.
ROOM = {"B4_droop": 4.0, "B5_psrr_10k": 1.0, "P0_pm_no_load": 3.0, "U2_startup_peak": 0.01,
        "U3_startup_no_load_peak": 0.01}


class TargetError(LadderError):
    pass


@dataclass(frozen=True)
class Target:
    """One row of the target set: a bench figure held to a minimum, a maximum or both."""
    name: str
    figure: str  # BENCH.NAME
    minimum: float | None = None
    maximum: float | None = None
    samples: int = 0  # mismatch samples, 0 for the corners

    def __post_init__(self):
        if self.minimum is None and self.maximum is None:
            raise TargetError(f"{self.name} has neither a minimum nor a maximum")
        for bound in (self.minimum, self.maximum):
            if bound is not None and (isinstance(bound, bool) or not math.isfinite(bound)):
                raise TargetError(f"{self.name} has a bound that is not a finite number: {bound!r}")
        if "." not in self.figure:
            raise TargetError(f"{self.name} reads {self.figure!r}, not BENCH.NAME")

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def margin(self, value):
        """Distance inside the nearer bound, in the figure's unit; negative when the value misses."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def scale(self):
        # a miss is weighed against the size of the bound, so that mV and dB rows compare
        bounds = [abs(bound) for bound in (self.minimum, self.maximum) if bound is not None]
        return max(max(bounds), 1e-12)


@dataclass(frozen=True)
class Verdict:
    target: Target
    value: float  # the worst figure over every corner, supply and sample
    where: str
    margin: float

    @property
    def passed(self):
        return self.margin >= 0

    @property
    def relative(self):
        return self.margin / self.target.scale()

    def line(self):
        state = "met" if self.passed else "MISS"
        return f"{self.target.name} {state}: {self.value:.4g} at {self.where} (margin {self.margin:+.4g})"


def judge(target, figures):
    """The worst of FIGURES, a list of (where, value), against the target.

    A missing or non-finite figure voids the candidate: it is an error, never a pass.
    """
    if not figures:
        raise TargetError(f"{target.name}: no figure was measured")
    worst = None
    for where, value in figures:
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TargetError(f"{target.name}: the run at {where} gave no figure ({value!r})")
        margin = target.margin(value)
        if worst is None or margin < worst.margin:
            worst = Verdict(target, float(value), where, margin)
    return worst


def worst(verdicts):
    """The verdict furthest from its bound, relative to the bound's size; the first of equals."""
    if not verdicts:
        raise TargetError("no verdict to pick from")
    return min(verdicts, key=lambda verdict: verdict.relative)


# ROWS OF THE CONFIGURATION

def rows(path=CONFIG):
    """{name: Target} of every row of the specification with a bound that is not a stretch row, in its order."""
    found = {}
    for row in spec.read(path).rows.values():
        if not row.stretch and (row.minimum is not None or row.maximum is not None):
            found[row.name] = Target(name=row.name, figure=row.figure, minimum=row.minimum, maximum=row.maximum,
                                     samples=row.samples)
    return found


def target_set(names, found):
    missing = [name for name in names if name not in found]
    if missing:
        raise TargetError(f"the target set names rows that no file holds: {', '.join(missing)}")
    return [found[name] for name in names]


def with_room(target, room):
    """The target with both bounds moved inwards by ROOM, never outwards."""
    if isinstance(room, bool) or not isinstance(room, (int, float)) or not math.isfinite(room) or room < 0:
        raise TargetError(f"{target.name}: the room inside its limit must be a number of at least 0, not {room!r}")
    return Target(
        name=target.name, figure=target.figure, samples=target.samples,
        minimum=None if target.minimum is None else target.minimum + room,
        maximum=None if target.maximum is None else target.maximum - room,
    )
