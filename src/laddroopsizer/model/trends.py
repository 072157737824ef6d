import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import corners
from ..errors import LadderError
from . import ngspice, ours, paper, responses

CORNER = "tt"
LOAD = 5e-3  # A
SCALES = (0.5, 1.0, 2.0)  # of the decap and of the pass device, the middle one is the design
Z11_MULTIPLES = (2, 5)  # of the design's resonance
H_MULTIPLES = (5, 50)
PAPER_SWEEP = np.logspace(6, 10, 4001)  # Hz
SOURCES = ("paper model", "ours model", "ours ngspice")


class TrendError(LadderError):
    pass


@dataclass(frozen=True)
class Response:
    frequencies: np.ndarray  # Hz
    z11: np.ndarray  # complex ohm, current injected into VOUT
    h_vref: np.ndarray  # complex, peak to peak
    h_vdd: np.ndarray  # complex, peak to peak


@dataclass(frozen=True)
class Variant:
    label: str
    resonance: float  # Hz, the variant's own
    z11: tuple  # |Z11| in ohm at the study's Z11 frequencies
    h_vref: tuple  # |H_VREF| at the study's H frequencies
    h_vdd: tuple


@dataclass(frozen=True)
class Study:
    source: str  # one of SOURCES
    knob: str  # decap or pass
    z11_frequencies: tuple  # Hz
    h_frequencies: tuple
    variants: tuple  # smallest first


@dataclass(frozen=True)
class Trend:
    knob: str
    quantity: str  # z11, h_vref or h_vdd
    index: int  # into the study's frequencies
    direction: int  # -1 when the paper's quantity falls as the knob grows
    multiple: float  # of the resonance

    @property
    def text(self):
        subject = "more decap" if self.knob == "decap" else "larger pass device"
        verb = "lowers" if self.direction < 0 else "raises"
        name = {"z11": "|Z11|", "h_vref": "|H_VREF|", "h_vdd": "|H_VDD|"}[self.quantity]
        return f"{subject} {verb} {name} at {self.multiple:g}x resonance"


TRENDS = (
    *[Trend("decap", "z11", index, -1, multiple) for index, multiple in enumerate(Z11_MULTIPLES)],
    *[Trend("pass", "h_vref", index, -1, multiple) for index, multiple in enumerate(H_MULTIPLES)],
    *[Trend("pass", "h_vdd", index, +1, multiple) for index, multiple in enumerate(H_MULTIPLES)],
)


# VERDICTS

def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def verdict(values, direction):
    """follows, opposite or mixed, for values taken at a rising knob."""
    values = list(values)
    if len(values) < 2:
        raise TrendError(f"a trend needs at least two values, not {len(values)}")
    if not all(finite(value) for value in values):
        raise TrendError(f"a trend needs finite values, not {values!r}")
    steps = [direction * (after - before) for before, after in zip(values, values[1:])]
    if all(step > 0 for step in steps):
        return "follows"
    if all(step < 0 for step in steps):
        return "opposite"
    return "mixed"


def change(values):
    """Percent from the first value to the last."""
    return 100 * (values[-1] / values[0] - 1)


def trend_values(study, trend):
    return [getattr(variant, trend.quantity)[trend.index] for variant in study.variants]


def frequency_of(study, trend):
    frequencies = study.z11_frequencies if trend.quantity == "z11" else study.h_frequencies
    return frequencies[trend.index]


# PICKING

def nearest(frequencies, target):
    """Index of the sweep point nearest TARGET on a log scale."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not frequencies[0] <= target <= frequencies[-1]:
        raise TrendError(f"{target:.4g} Hz lies outside the sweep, {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    return int(np.abs(np.log(frequencies / target)).argmin())


def peak(response):
    magnitude = np.abs(response.z11)
    index = int(magnitude.argmax())
    if index in (0, magnitude.size - 1):
        raise TrendError(f"|Z11| peaks at the end of the sweep ({response.frequencies[index]:.4g} Hz)")
    return float(response.frequencies[index])


def grid(response, resonance):
    """The Z11 and H frequencies of a study, as sweep points near the multiples of RESONANCE."""
    pick = [nearest(response.frequencies, multiple * resonance) for multiple in Z11_MULTIPLES + H_MULTIPLES]
    points = [float(response.frequencies[index]) for index in pick]
    return tuple(points[:len(Z11_MULTIPLES)]), tuple(points[len(Z11_MULTIPLES):])


def variant(label, response, z11_frequencies, h_frequencies):
    def at(values, frequencies):
        return tuple(float(abs(values[nearest(response.frequencies, frequency)])) for frequency in frequencies)

    return Variant(
        label=label,
        resonance=peak(response),
        z11=at(response.z11, z11_frequencies),
        h_vref=at(response.h_vref, h_frequencies),
        h_vdd=at(response.h_vdd, h_frequencies),
    )


def model(coefficients, frequencies):
    f = np.asarray(frequencies, dtype=float)
    return Response(
        frequencies=f,
        z11=responses.z11(coefficients, f),
        h_vref=responses.h_vref(coefficients, f),
        h_vdd=responses.h_vdd(coefficients, f),
    )


# PAPER CIRCUIT

def scaled_pass(p, scale):
    """The follower of Table I made SCALE times wider, with gm, lambda and every capacitance scaled alike."""
    return replace(
        p,
        gm_pass=p.gm_pass * scale, lambda_pass=p.lambda_pass * scale,
        c_gs=p.c_gs * scale, c_gd=p.c_gd * scale, c_gb=p.c_gb * scale, c_sb=p.c_sb * scale,
    )


def paper_studies(p=paper.TABLE_I, scales=SCALES):
    decaps = {f"C_VRM {p.c_vrm * scale * 1e12:g} pF": replace(p, c_vrm=p.c_vrm * scale) for scale in scales}
    passes = {f"pass x{scale:g}": scaled_pass(p, scale) for scale in scales}
    design = model(paper.coefficients(p), PAPER_SWEEP)
    z11_frequencies, h_frequencies = grid(design, peak(design))

    studies = []
    for knob, points in (("decap", decaps), ("pass", passes)):
        found = [
            variant(label, model(paper.coefficients(point), PAPER_SWEEP), z11_frequencies, h_frequencies)
            for label, point in points.items()
        ]
        studies.append(Study("paper model", knob, z11_frequencies, h_frequencies, tuple(found)))
    return studies


# OUR CIRCUIT

def schematic(ldo, corner, load, folder, root=None):
    """Operating point and the Z11, H_VREF and H_VDD sweeps of one design, from the comparison's run."""
    point, sweep = ngspice.small_signal(ldo, corner, load, folder, root, supply=True)
    measured = Response(
        frequencies=np.asarray(sweep.frequencies, dtype=float),
        z11=np.asarray(sweep.z11, dtype=complex),
        h_vref=np.asarray(sweep.h_vref, dtype=complex),
        h_vdd=np.asarray(sweep.h_vdd, dtype=complex),
    )
    return point, measured


def our_model(ldo, point, frequencies):
    passives = point.passives
    parameters = ours.parameters(ldo, point, passives["RF1"], passives["RF2"], passives["CC"], passives["C_VRM"], cff=passives.get("CFF", 0.0))
    return model(ours.coefficients(parameters), frequencies)


def our_variants(ldo, scales=SCALES):
    """The designs of both studies by knob and label. The middle scale of each is LDO itself."""
    decaps, passes = {}, {}
    for scale in scales:
        units = max(1, round(ldo.c_vrm.units * scale))
        decaps[f"{units} decap units"] = replace(ldo, c_vrm=replace(ldo.c_vrm, units=units))
        instances = max(1, round(ldo.pass_device.mult * scale))
        passes[f"{instances} pass instances"] = replace(ldo, pass_device=replace(ldo.pass_device, mult=instances))
    return {"decap": decaps, "pass": passes}


def our_studies(ldo, folder, scales=SCALES, corner_name=CORNER, load=LOAD):
    """Model and ngspice studies of our circuit. The design itself is run once and shared."""
    corner = corners.corner(corner_name)
    runs = {}

    def run(design):
        key = (design.c_vrm.units, design.pass_device.mult)
        if key not in runs:
            name = f"decap{key[0]}_pass{key[1]}"
            point, measured = schematic(design, corner, load, Path(folder) / name)
            runs[key] = (measured, our_model(design, point, measured.frequencies))
        return runs[key]

    # frequencies from ngspice's resonance of the design, shared by model and ngspice
    measured, _ = run(ldo)
    z11_frequencies, h_frequencies = grid(measured, peak(measured))

    studies = []
    for knob, designs in our_variants(ldo, scales).items():
        found = {"ours model": [], "ours ngspice": []}
        for label, design in designs.items():
            measured, modelled = run(design)
            found["ours ngspice"].append(variant(label, measured, z11_frequencies, h_frequencies))
            found["ours model"].append(variant(label, modelled, z11_frequencies, h_frequencies))
        for source, variants in found.items():
            studies.append(Study(source, knob, z11_frequencies, h_frequencies, tuple(variants)))
    return studies


# PRINTING

def hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value:.4g} Hz"


def study_lines(study):
    z11_heads = [f"|Z11| {hertz(frequency)}" for frequency in study.z11_frequencies]
    h_heads = [f"{name} {hertz(frequency)}" for name in ("|H_VREF|", "|H_VDD|") for frequency in study.h_frequencies]
    heads = ["resonance", *z11_heads, *h_heads]
    lines = [f"{study.source}, {study.knob}", "  " + f"{'':<20}" + "".join(f"{head:>19}" for head in heads)]
    for item in study.variants:
        figures = [hertz(item.resonance), *[f"{value:.4g}" for value in item.z11 + item.h_vref + item.h_vdd]]
        lines.append("  " + f"{item.label:<20}" + "".join(f"{figure:>19}" for figure in figures))
    return lines


def table_lines(studies):
    """One row per trend, one column per source, side by side."""
    by_source = {}
    for study in studies:
        by_source.setdefault(study.source, {})[study.knob] = study
    sources = [source for source in SOURCES if source in by_source]
    width = max(len(trend.text) for trend in TRENDS) + 2
    lines = [f"{'trend, change from smallest to largest':<{width}}" + "".join(f"{source:>18}" for source in sources)]
    for trend in TRENDS:
        words = []
        for source in sources:
            values = trend_values(by_source[source][trend.knob], trend)
            words.append(f"{verdict(values, trend.direction)} {change(values):+.1f}%")
        lines.append(f"{trend.text:<{width}}" + "".join(f"{word:>18}" for word in words))
    return lines


def departure_lines(studies):
    """A plain sentence for every trend of the paper's follower that our circuit does not follow."""
    lines = []
    for study in studies:
        if not study.source.startswith("ours"):
            continue
        for trend in TRENDS:
            if trend.knob != study.knob:
                continue
            values = trend_values(study, trend)
            word = verdict(values, trend.direction)
            if word == "follows":
                continue
            labels = ", ".join(f"{value:.4g} ({item.label})" for value, item in zip(values, study.variants))
            how = "goes the other way" if word == "opposite" else "does not move one way"
            lines.append(
                f"{study.source}: our PMOS circuit does not follow the follower's trend '{trend.text}' "
                f"at {hertz(frequency_of(study, trend))}, it {how}: {labels}"
            )
    return lines


def lines(studies):
    text = []
    for study in studies:
        text += study_lines(study) + [""]
    text += table_lines(studies)
    if any(study.source.startswith("ours") for study in studies):
        departures = departure_lines(studies)
        text += [""] + (departures or ["our circuit follows every trend of the paper's follower"])
    return text
