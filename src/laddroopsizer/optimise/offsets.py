import math
from dataclasses import dataclass, field

import numpy as np

# Figures that scale with the corner, read through a ratio: the divider current with the res corner, the droop
# with the gate swing. An additive offset learnt on a divider of 700 uA made every point of 40 uA miss B2.
SCALED = ("B2_iq", "B4_droop", "R2_return_droop")


@dataclass
class Offsets:
    """The measured miss of the model screen against the bench for each row: bench over model for the SCALED rows,
    bench less model for the others."""
    seen: dict = field(default_factory=dict)  # row -> list of ratios or differences

    def add(self, row, model, bench):
        if not (math.isfinite(model) and math.isfinite(bench)):
            return
        if row in SCALED:
            if model > 0 and bench > 0:
                self.seen.setdefault(row, []).append(bench / model)
        else:
            self.seen.setdefault(row, []).append(bench - model)

    def offset(self, row):
        # the median keeps one odd candidate from swinging the screen
        found = self.seen.get(row)
        if not found:
            return 1.0 if row in SCALED else 0.0
        return float(np.median(found))

    def corrected(self, screened):
        return {row: value * self.offset(row) if row in SCALED else value + self.offset(row)
                for row, value in screened.figures.items()}

    def lines(self):
        return [f"{row} {'x' if row in SCALED else ''}{self.offset(row):+.4g} over {len(values)}"
                for row, values in sorted(self.seen.items())]
