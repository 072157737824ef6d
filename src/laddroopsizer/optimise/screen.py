import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import corners, netlist, spice
from ..devices import MimCap
from ..errors import LadderError
from ..model import droop, ngspice, ours, responses

CORNER = "ss_hot"  # where B4 and B5 bind; every screened row is read here and moved by its measured miss
VDD = 2.4  # V
LOADS = {"high": 5e-3, "low": 0.5e-3, "light": 50e-6, "zero": 0.0}  # A, one op each in the same run
PSRR_FREQUENCY = 1e4  # Hz
NO_DECAP = 1e-15  # F, the model's C_VRM for a block without one, which must be positive
SCREEN_CFF = False  # the recorded runs screened a candidate with CFF without it, from before the model took CFF


class ScreenError(LadderError):
    pass


@dataclass(frozen=True)
class Screened:
    figures: dict  # row name -> model figure in the row's unit
    crossing: float  # Hz, of the loop at 5 mA
    note: str = ""  # what the screen left out


# Figures that scale with the corner, read through a ratio: the divider current with the res corner, the droop
# with the gate swing. An additive offset learnt on a divider of 700 uA made every point of 40 uA miss B2.
SCALED = ("B2_iq", "B4_droop", "R2_return_droop")


@dataclass
class Offsets:
    """The measured miss of the model against the bench for each row: bench over model for the SCALED rows,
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


def loop_margin(coefficients):
    """Crossing in Hz and phase margin in deg of the two-pole loop m2 / (s (s + m1)) whose closed loop has
    the model's denominator s^2 + m1 s + m2."""
    m1, m2 = coefficients.m1, coefficients.m2
    if m1 <= 0 or m2 <= 0:
        raise ScreenError(f"the model's denominator has m1 = {m1:.3g} and m2 = {m2:.3g}, so the loop is unstable")
    omega = math.sqrt((-m1 ** 2 + math.sqrt(m1 ** 4 + 4 * m2 ** 2)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan2(m1, omega))


def control_lines(ldo):
    lines = []
    for index, (tag, load) in enumerate(LOADS.items()):
        if index:
            lines.append(f"alter iload dc={load:g}")
        lines += ["op", *ngspice.operating_point_lines(ldo, tag)]
    lines += ["let iq_ua = -i(vin) * 1e6", "print iq_ua"]
    for label, cap in (("cc", ldo.cc), ("cvrm", ldo.c_vrm)):
        if cap is None:
            continue
        for index, path in enumerate(ngspice.capacitor_paths(label, cap), 1):
            lines += [f"let c_{label}_{index} = @{path}[capacitance]", f"print c_{label}_{index}"]
    return lines


def capacitor_names(ldo):
    return [f"c_{label}_{index}" for label, cap in (("cc", ldo.cc), ("cvrm", ldo.c_vrm)) if cap is not None
            for index in range(1, cap.units + 1)]


def model_figures(ldo, folder, root=None):
    """The screened figures of a design from one ngspice run of operating points at CORNER and VDD.

    This is the one call from the search into the model.
    """
    note = ""
    if ldo.cff is not None and not SCREEN_CFF:
        ldo = replace(ldo, cff=None)
        note = "screened without CFF"
    corner = replace(corners.corner(CORNER), vdd=VDD)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_views(ldo, folder)
    text = ngspice.deck(ldo, corner, f"LDO screen at {corner.name}, {VDD:g} V", {"Iload": f"dc {LOADS['high']:g}"},
                        control_lines(ldo), root)
    try:
        log = spice.run(text, folder)
        wanted = [name for tag in LOADS for name in ngspice.names(ldo, tag)] + ["iq_ua"] + capacitor_names(ldo)
        values = spice.parse(log, wanted)
        cc = sum(values[f"c_cc_{index}"] for index in range(1, ldo.cc.units + 1))
        c_vrm = sum(values[f"c_cvrm_{index}"] for index in range(1, ldo.c_vrm.units + 1)) if ldo.c_vrm else NO_DECAP
        found = {"CC": cc, "C_VRM": c_vrm}
        points = {tag: ngspice.operating_point(ldo, corner, load, values, tag, found) for tag, load in LOADS.items()}
    except spice.SpiceError as error:
        raise ScreenError(f"the screen's operating points: {error}") from None

    def coefficients(tag):
        point = points[tag]
        modelled = ldo if ldo.c_vrm is not None else replace(ldo, c_vrm=MimCap(w=30, l=30, units=1, kit=ldo.cc.kit))
        parameters = ours.parameters(modelled, point, point.passives["RF1"], point.passives["RF2"], cc, c_vrm)
        return ours.coefficients(parameters)

    try:
        loaded = coefficients("high")
        crossing, _ = loop_margin(loaded)
        _, margin_light = loop_margin(coefficients("light"))
        _, margin_zero = loop_margin(coefficients("zero"))
        rejection = -20 * math.log10(abs(responses.h_vdd(loaded, [PSRR_FREQUENCY])[0]) / 2)
        step = droop.estimate(points["low"], points["high"])
        release = droop.estimate(points["zero"], points["high"])
    except (responses.ModelError, droop.DroopError) as error:
        raise ScreenError(f"the model: {error}") from None
    vout = [points[tag].nodes["VOUT"] for tag in ("high", "zero")]
    figures = {
        "B1_vout_min": min(vout),
        "B1_vout_max": max(vout),
        "B2_iq": values["iq_ua"],
        "B3_phase_margin": margin_light,
        "P0_pm_no_load": margin_zero,
        "B4_droop": step.droop * 1e3,
        "R1_release_peak": points["zero"].nodes["VOUT"] + release.droop,
        "R2_return_droop": release.droop * 1e3,
        "B5_psrr_10k": rejection,
    }
    return Screened(figures=figures, crossing=crossing, note=note)
