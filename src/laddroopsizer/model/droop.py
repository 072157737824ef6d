import csv
import math
from dataclasses import dataclass
from pathlib import Path

from .. import corners
from ..errors import LadderError
from . import ngspice

LOW = 0.5e-3  # A
HIGH = 5e-3  # A
BENCH_ROW = "B4_droop"
BENCH_COLUMNS = ("row", "where", "value", "unit", "netlist")


class DroopError(LadderError):
    pass


@dataclass(frozen=True)
class Estimate:
    dvsg: float  # V, pass gate swing from LOW to HIGH
    k: float  # Miller ratio, the part of a VOUT step that reaches the gate through CC
    cc: float
    cgd: float
    cgs: float
    cgb: float

    @property
    def droop(self):
        return self.dvsg / self.k


def estimate(low, high):
    """Droop from two DC operating points of the pass device and the Miller ratio.

    The gate capacitances are the mean of the two points, since the gate
    swings between them during the edge.
    """
    before = low.devices["MP"]
    after = high.devices["MP"]
    dvsg = -after.vgs + before.vgs
    if dvsg <= 0:
        raise DroopError(f"the pass gate swing {dvsg * 1e3:.1f} mV from {low.load * 1e3:g} to {high.load * 1e3:g} mA is not positive")
    cc = low.passives["CC"]
    cgd = (before.cgd + after.cgd) / 2
    cgs = (before.cgs + after.cgs) / 2
    cgb = (before.cgb + after.cgb) / 2
    k = (cc + cgd) / (cc + cgd + cgs + cgb)
    return Estimate(dvsg=dvsg, k=k, cc=cc, cgd=cgd, cgs=cgs, cgb=cgb)


def run(ldo, name, folder, low=LOW, high=HIGH):
    """The estimate and the schematic transient of the same step, from one ngspice run."""
    step = ngspice.load_step(ldo, corners.corner(name), low, high, Path(folder) / f"droop_{name}")
    if step.droop <= 0:
        raise DroopError(f"{name}: VOUT does not fall after the step ({step.droop * 1e3:.1f} mV)")
    return estimate(step.low, step.high), step


def bench_droop(path):
    """The droop in V that one run of the droop bench gave on the layout, from the values.csv of signoff sim."""
    path = Path(path)
    if not path.is_file():
        raise DroopError(f"{path} was not written")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != BENCH_COLUMNS:
            raise DroopError(f"{path}: expected the columns {', '.join(BENCH_COLUMNS)}")
        found = [row for row in reader if row["row"] == BENCH_ROW and row["netlist"] == "layout"]
    if len(found) != 1:
        raise DroopError(f"{path}: {len(found)} {BENCH_ROW} figures on the layout, expected one")
    row = found[0]
    if row["unit"] != "mV":
        raise DroopError(f"{path}: {BENCH_ROW} is in {row['unit']!r}, expected mV")
    try:
        value = float(row["value"])
    except ValueError:
        raise DroopError(f"{path}: {BENCH_ROW} = {row['value']!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise DroopError(f"{path}: {BENCH_ROW} = {row['value']} is not a positive droop")
    return value * 1e-3


def lines(name, guess, step):
    return [
        f"droop at {name}, {step.low.load * 1e3:g} to {step.high.load * 1e3:g} mA, 5 ns edge",
        f"  Vsg of MP        {-step.low.devices['MP'].vgs:.4f} V to {-step.high.devices['MP'].vgs:.4f} V, "
        f"dVsg {guess.dvsg * 1e3:.1f} mV",
        f"  CC {guess.cc * 1e12:.2f} pF, Cgd {guess.cgd * 1e12:.3f} pF, Cgs {guess.cgs * 1e12:.3f} pF, "
        f"Cgb {guess.cgb * 1e12:.3f} pF, k {guess.k:.4f}",
        f"  estimate         {guess.droop * 1e3:.1f} mV",
        f"  transient        {step.droop * 1e3:.1f} mV (VOUT {step.vout_before:.4f} V, minimum {step.vout_min:.4f} V)",
        f"  ratio            {guess.droop / step.droop:.3f}",
    ]
