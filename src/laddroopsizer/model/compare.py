import cmath
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import corners
from ..errors import LadderError
from . import ngspice

LOAD = 5e-3  # A
CORNERS = ("tt", "ss_cold", "ff_hot")
BAND_START = 1e3  # Hz, the band ends at half the resonance

# LIMITS
RESONANCE = 0.25  # relative to ngspice
MAGNITUDE = 3.0  # dB
PHASE = 20.0  # deg
LOW_FREQUENCY = 0.01  # relative to 2 (1 + RF1/RF2)


class CompareError(LadderError):
    pass


@dataclass(frozen=True)
class Row:
    quantity: str
    frequency: float  # Hz, 0 where a row has none
    model: float
    ngspice: float
    difference: float
    passed: bool


@dataclass(frozen=True)
class Item:
    key: str
    passed: bool
    figure: str
    rows: tuple


@dataclass(frozen=True)
class ModelResponse:
    z11: np.ndarray  # complex ohm, current injected into VOUT
    h_vref: np.ndarray  # complex, peak to peak
    resonance: float  # Hz
    low_frequency_h_vref: float


# PICKING

def worst(differences):
    """Index of the largest difference by magnitude, the first of equals."""
    if len(differences) == 0:
        raise CompareError("no point to judge")
    magnitudes = [abs(value) for value in differences]
    return magnitudes.index(max(magnitudes))


def peak(frequencies, values):
    """Frequency of the largest |value|, which must lie inside the sweep."""
    magnitudes = [abs(value) for value in values]
    index = magnitudes.index(max(magnitudes))
    if index in (0, len(magnitudes) - 1):
        raise CompareError(f"|Z11| peaks at the end of the sweep ({frequencies[index]:.3g} Hz)")
    return frequencies[index]


def band(frequencies, resonance):
    indices = [index for index, frequency in enumerate(frequencies) if BAND_START <= frequency <= resonance / 2]
    if not indices:
        raise CompareError(f"no sweep point from {BAND_START:g} Hz to half of {resonance:.3g} Hz")
    return indices


def phase_difference(model, measured):
    """Degrees from measured to model, wrapped to -180 .. 180."""
    return math.degrees(cmath.phase(model / measured))


def decibels(value):
    return 20 * math.log10(abs(value))


# ITEMS

def key(corner, quantity, netlist="schematic"):
    return f"own:model:{corner}:{netlist}:{quantity}"


def rows_item(name, rows, limit, unit):
    index = worst([row.difference for row in rows])
    at = rows[index]
    passed = all(row.passed for row in rows)
    figure = f"worst {at.difference:+.2f} {unit} at {at.frequency:.4g} Hz (limit {limit:g} {unit})"
    return Item(name, passed, figure, tuple(rows))


def magnitude_item(name, quantity, frequencies, model, measured):
    rows = []
    for frequency, model_value, measured_value in zip(frequencies, model, measured):
        difference = decibels(model_value) - decibels(measured_value)
        rows.append(Row(quantity, frequency, abs(model_value), abs(measured_value), difference, abs(difference) <= MAGNITUDE))
    return rows_item(name, rows, MAGNITUDE, "dB")


def phase_item(name, quantity, frequencies, model, measured):
    rows = []
    for frequency, model_value, measured_value in zip(frequencies, model, measured):
        difference = phase_difference(model_value, measured_value)
        rows.append(Row(
            quantity, frequency, math.degrees(cmath.phase(model_value)), math.degrees(cmath.phase(measured_value)),
            difference, abs(difference) <= PHASE,
        ))
    return rows_item(name, rows, PHASE, "deg")


def resonance_item(name, model_hz, measured_hz):
    difference = model_hz / measured_hz - 1
    passed = abs(difference) <= RESONANCE
    row = Row("resonance", measured_hz, model_hz, measured_hz, 100 * difference, passed)
    figure = f"{model_hz:.4g} Hz against {measured_hz:.4g} Hz, {100 * difference:+.1f}% (limit {100 * RESONANCE:g}%)"
    return Item(name, passed, figure, (row,))


def low_frequency_item(name, model_value, measured_value, expected):
    """The model's and ngspice's low-frequency H_VREF against 2 (1 + RF1/RF2)."""
    rows = []
    for label, value in (("model", model_value), ("ngspice", measured_value)):
        difference = value / expected - 1
        rows.append(Row(f"h_vref_lf_{label}", 0.0, value, expected, 100 * difference, abs(difference) <= LOW_FREQUENCY))
    index = worst([row.difference for row in rows])
    at = rows[index]
    figure = (
        f"model {model_value:.5g}, ngspice {measured_value:.5g}, netlist {expected:.5g}, "
        f"worst {at.difference:+.3f}% (limit {100 * LOW_FREQUENCY:g}%)"
    )
    return Item(name, all(row.passed for row in rows), figure, tuple(rows))


def compare(corner, model, sweep, expected_low_frequency, netlist="schematic"):
    """The five items of one corner from the model's and ngspice's responses on one frequency grid."""
    frequencies = list(sweep.frequencies)
    if len(model.z11) != len(frequencies) or len(model.h_vref) != len(frequencies):
        raise CompareError("the model and ngspice responses have different lengths")
    measured_resonance = peak(frequencies, sweep.z11)
    inside = band(frequencies, measured_resonance)

    def pick(values):
        return [values[index] for index in inside]

    in_band = pick(frequencies)
    return [
        resonance_item(key(corner, "resonance", netlist), model.resonance, measured_resonance),
        magnitude_item(key(corner, "z11_magnitude", netlist), "z11_ohm", in_band, pick(model.z11), pick(sweep.z11)),
        phase_item(key(corner, "z11_phase", netlist), "z11_deg", in_band, pick(model.z11), pick(sweep.z11)),
        magnitude_item(key(corner, "h_vref_magnitude", netlist), "h_vref", in_band, pick(model.h_vref), pick(sweep.h_vref)),
        low_frequency_item(
            key(corner, "h_vref_low_frequency", netlist), model.low_frequency_h_vref, abs(sweep.h_vref[0]),
            expected_low_frequency,
        ),
    ]


# MODEL

def model_response(ldo, point, frequencies):
    from . import ours, responses

    passives = point.passives
    parameters = ours.parameters(
        ldo, point, passives["RF1"], passives["RF2"], passives["CC"], passives["C_VRM"], rz=passives.get("RZ", 0.0)
    )
    coefficients = ours.coefficients(parameters)
    grid = np.asarray(frequencies, dtype=float)
    return ModelResponse(
        z11=np.asarray(responses.z11(coefficients, grid), dtype=complex),
        h_vref=np.asarray(responses.h_vref(coefficients, grid), dtype=complex),
        resonance=float(responses.resonance(coefficients, grid)),
        low_frequency_h_vref=float(abs(responses.low_frequency_h_vref(coefficients))),
    )


def expected_low_frequency(point):
    return 2 * (1 + point.passives["RF1"] / point.passives["RF2"])


def run_corner(ldo, name, folder):
    corner = corners.corner(name)
    point, sweep = ngspice.small_signal(ldo, corner, LOAD, Path(folder) / name)
    model = model_response(ldo, point, sweep.frequencies)
    return point, compare(name, model, sweep, expected_low_frequency(point))


# PRINTING

def row_line(row):
    verdict = "ok" if row.passed else "MISS"
    return (
        f"  {row.quantity:<16} {row.frequency:>11.4g} {row.model:>12.5g} {row.ngspice:>12.5g} "
        f"{row.difference:>+9.3f}  {verdict}"
    )


def point_lines(point):
    mp = point.devices["MP"]
    passives = point.passives
    return [
        f"  VOUT {point.nodes['VOUT']:.4f} V, GATE {point.nodes['GATE']:.4f} V, VFB {point.nodes['VFB']:.4f} V",
        f"  MP gm {mp.gm * 1e3:.3f} mS, gds {mp.gds * 1e3:.4f} mS, Cgs {mp.cgs * 1e12:.3f} pF, "
        f"Cgd {mp.cgd * 1e12:.3f} pF, Cgb {mp.cgb * 1e12:.3f} pF, Cdb {mp.cdb * 1e12:.3f} pF",
        "  " + ", ".join(f"{label} gm {point.devices[label].gm * 1e6:.2f} uS gds {point.devices[label].gds * 1e9:.2f} nS"
                         for label in ("M1", "M2", "M3", "M4", "MT")),
        f"  RF1 {passives['RF1'] / 1e3:.3f} kOhm, RF2 {passives['RF2'] / 1e3:.3f} kOhm, "
        f"CC {passives['CC'] * 1e12:.2f} pF, C_VRM {passives['C_VRM'] * 1e12:.2f} pF",
    ]


def item_lines(item):
    header = f"  {'quantity':<16} {'Hz':>11} {'model':>12} {'ngspice':>12} {'diff':>9}"
    return [f"{item.key}", header, *[row_line(row) for row in item.rows], f"  {'pass' if item.passed else 'MISS'}: {item.figure}"]
