import cmath
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import corners
from ..errors import LadderError
from . import ngspice

LOAD = 5e-3  # A, its keys name no load
LOADS = (LOAD, 50e-6)  # A
CORNERS = ("tt", "ss_cold", "ff_hot")
NETLISTS = ("schematic", "extracted")

# LIMITS
RESONANCE = 0.25  # relative to ngspice
MAGNITUDE = 3.0  # dB
PHASE = 20.0  # deg
LOW_FREQUENCY = 0.01  # relative to 2 (1 + RF1/RF2)

REFINE = 10  # model points for each step of the sweep, where its peak and zero phase are read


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
    h_vdd: np.ndarray | None = None  # complex, peak to peak
    zero_phase: float | None = None  # Hz, None where the phase of Z11 does not fall through zero


# PICKING

def worst(differences):
    """Index of the largest difference by magnitude, the first of equals."""
    if len(differences) == 0:
        raise CompareError("no point to judge")
    magnitudes = [abs(value) for value in differences]
    return magnitudes.index(max(magnitudes))


def nonzero(value, name):
    if not cmath.isfinite(value):
        raise CompareError(f"{name} is {value}, not a finite number")
    if value == 0:
        raise CompareError(f"{name} is zero")


def check_values(name, frequencies, values):
    for frequency, value in zip(frequencies, values):
        nonzero(value, f"{name} at {frequency:.4g} Hz")


def check_frequencies(name, frequencies):
    if len(frequencies) == 0:
        raise CompareError(f"the sweep is empty, so {name} has no peak")
    if not all(math.isfinite(frequency) and frequency > 0 for frequency in frequencies):
        raise CompareError(f"the frequencies of {name} must be finite and positive")
    if any(after <= before for before, after in zip(frequencies, frequencies[1:])):
        raise CompareError(f"the frequencies of {name} must rise")


def check_sweep(name, frequencies, values):
    check_frequencies(name, frequencies)
    if len(frequencies) != len(values):
        raise CompareError(f"{name} has {len(values)} values on {len(frequencies)} frequencies")
    check_values(name, frequencies, values)


def peak(frequencies, values, name="the ngspice Z11"):
    """Frequency of the largest |value|, which must lie inside the sweep.

    The sweep's highest point and its two neighbours give a parabola in log frequency and
    dB, whose vertex is taken. On a plateau a tenth of a dB moves the highest point by
    several steps, so the point itself is not the peak.
    """
    check_sweep(name, frequencies, values)
    levels = [decibels(value) for value in values]
    index = levels.index(max(levels))
    if index in (0, len(levels) - 1):
        raise CompareError(f"|Z11| peaks at the end of the sweep ({frequencies[index]:.3g} Hz)")

    # vertex of the parabola through three points, from the divided differences
    x = [math.log10(frequency) for frequency in frequencies[index - 1:index + 2]]
    y = levels[index - 1:index + 2]
    first = (y[1] - y[0]) / (x[1] - x[0])
    second = ((y[2] - y[1]) / (x[2] - x[1]) - first) / (x[2] - x[0])
    return 10 ** ((x[0] + x[1]) / 2 - first / (2 * second))


def zero_phase(frequencies, values, near, name="the ngspice Z11"):
    """Frequency where the phase of VALUES falls through zero nearest NEAR in log frequency, or None.

    Each crossing is read linearly in log frequency between the two sweep points around it.
    A step across 180 deg is a wrap of the phase and not a crossing.
    """
    check_sweep(name, frequencies, values)
    nonzero(near, f"the frequency near the zero phase of {name}")
    phases = [math.degrees(cmath.phase(value)) for value in values]
    found = []
    for index in range(len(values) - 1):
        before, after = phases[index], phases[index + 1]
        if before > 0 >= after and before - after < 180:
            low, high = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
            found.append(10 ** (low + before / (before - after) * (high - low)))
    if not found:
        return None
    distances = [abs(math.log10(frequency / near)) for frequency in found]
    return found[distances.index(min(distances))]


def sharpness(frequencies, values, resonance):
    """How far |value| lies below its peak at half and at twice the resonance, in dB, read on a log frequency scale."""
    if not (frequencies[0] <= resonance / 2 and resonance * 2 <= frequencies[-1]):
        raise CompareError(f"the sweep does not reach half and twice {resonance:.3g} Hz")
    logarithms = np.log10(frequencies)
    levels = [decibels(value) for value in values]
    top = max(levels)
    return tuple(top - float(np.interp(math.log10(resonance * ratio), logarithms, levels)) for ratio in (0.5, 2.0))


def band(frequencies, resonance):
    """Every sweep point up to half the resonance."""
    indices = [index for index, frequency in enumerate(frequencies) if frequency <= resonance / 2]
    if not indices:
        raise CompareError(f"no sweep point up to half of {resonance:.3g} Hz")
    return indices


def phase_difference(model, measured):
    """Degrees from measured to model, wrapped to -180 .. 180."""
    nonzero(model, "the model's value")
    nonzero(measured, "the ngspice value")
    return math.degrees(cmath.phase(model / measured))


def decibels(value):
    nonzero(value, "a value in decibels")
    return 20 * math.log10(abs(value))


# ITEMS

def load_label(load):
    return f"{load * 1e3:g}mA" if load >= 1e-3 else f"{load * 1e6:g}uA"


def key(corner, quantity, netlist="schematic", load=LOAD, design=None):
    """own:model:[DESIGN:]CORNER:NETLIST:[LOAD:]QUANTITY, DESIGN for a design point other than the default."""
    loads = [] if load == LOAD else [load_label(load)]
    designs = [] if design is None else [design]
    return ":".join(["own:model", *designs, corner, netlist, *loads, quantity])


def rows_item(name, rows, limit, unit):
    index = worst([row.difference for row in rows])
    at = rows[index]
    passed = all(row.passed for row in rows)
    figure = f"worst {at.difference:+.2f} {unit} at {at.frequency:.4g} Hz (limit {limit:g} {unit})"
    return Item(name, passed, figure, tuple(rows))


def magnitude_item(name, quantity, frequencies, model, measured):
    rows = []
    for frequency, model_value, measured_value in zip(frequencies, model, measured):
        nonzero(measured_value, f"the ngspice {quantity} at {frequency:.4g} Hz")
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


def crossing_text(frequency):
    return "no crossing" if frequency is None else f"{frequency:.4g} Hz"


def resonance_item(name, model_hz, measured_hz, fall=None, crossings=None):
    """FALL is how far ngspice's |Z11| lies below its peak at half and at twice the resonance, in dB.

    CROSSINGS are the model's and ngspice's zero phase of Z11 in Hz, None for no crossing,
    which the figure gives beside the peaks and which are not judged.
    """
    nonzero(model_hz, "the model's resonance")
    nonzero(measured_hz, "the ngspice resonance")
    difference = model_hz / measured_hz - 1
    passed = abs(difference) <= RESONANCE
    row = Row("resonance", measured_hz, model_hz, measured_hz, 100 * difference, passed)
    figure = f"{model_hz:.4g} Hz against {measured_hz:.4g} Hz, {100 * difference:+.1f}% (limit {100 * RESONANCE:g}%)"
    if crossings is not None:
        model_crossing, measured_crossing = crossings
        figure += f", zero phase at {crossing_text(model_crossing)} against {crossing_text(measured_crossing)}"
    if fall is not None:
        figure += f", ngspice |Z11| {fall[0]:.2f} dB down at half and {fall[1]:.2f} dB at twice"
    return Item(name, passed, figure, (row,))


def low_frequency_item(name, model_value, measured_value, expected):
    """The model's and ngspice's low-frequency H_VREF against 2 (1 + RF1/RF2)."""
    nonzero(model_value, "the model's low-frequency H_VREF")
    nonzero(measured_value, "the ngspice low-frequency H_VREF")
    nonzero(expected, "the netlist's low-frequency H_VREF")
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


def compare(corner, model, sweep, expected_low_frequency, netlist="schematic", load=LOAD, design=None):
    """The six items of one netlist, corner and load from the model's and ngspice's responses on one frequency grid."""
    frequencies = list(sweep.frequencies)
    if not frequencies:
        raise CompareError("the sweep is empty")
    if model.h_vdd is None or sweep.h_vdd is None:
        raise CompareError(f"the {'model' if model.h_vdd is None else 'ngspice sweep'} has no H_VDD")
    responses = (
        ("the model's Z11", model.z11), ("the model's H_VREF", model.h_vref), ("the model's H_VDD", model.h_vdd),
        ("the ngspice Z11", sweep.z11), ("the ngspice H_VREF", sweep.h_vref), ("the ngspice H_VDD", sweep.h_vdd),
    )
    if any(len(values) != len(frequencies) for _, values in responses):
        raise CompareError("the model and ngspice responses have different lengths")
    for name, values in responses:
        check_values(name, frequencies, values)
    measured_resonance = peak(frequencies, sweep.z11)
    measured_crossing = zero_phase(frequencies, sweep.z11, measured_resonance)
    fall = sharpness(frequencies, sweep.z11, measured_resonance)
    inside = band(frequencies, measured_resonance)

    def pick(values):
        return [values[index] for index in inside]

    def named(quantity):
        return key(corner, quantity, netlist, load, design)

    in_band = pick(frequencies)
    return [
        resonance_item(
            named("resonance"), model.resonance, measured_resonance, fall, (model.zero_phase, measured_crossing),
        ),
        magnitude_item(named("z11_magnitude"), "z11_ohm", in_band, pick(model.z11), pick(sweep.z11)),
        phase_item(named("z11_phase"), "z11_deg", in_band, pick(model.z11), pick(sweep.z11)),
        magnitude_item(named("h_vref_magnitude"), "h_vref", in_band, pick(model.h_vref), pick(sweep.h_vref)),
        low_frequency_item(
            named("h_vref_low_frequency"), model.low_frequency_h_vref, abs(sweep.h_vref[0]), expected_low_frequency,
        ),
        magnitude_item(named("h_vdd_magnitude"), "h_vdd", in_band, pick(model.h_vdd), pick(sweep.h_vdd)),
    ]


# MODEL

def model_response(ldo, point, frequencies, passives=None, wiring=None):
    """The model on FREQUENCIES with the devices of POINT, and its passives unless PASSIVES are given.

    WIRING maps wiring capacitances of ours.WIRING to farads.
    """
    from . import ours, responses

    passives = point.passives if passives is None else passives
    parameters = ours.parameters(
        ldo, point, passives["RF1"], passives["RF2"], passives["CC"], passives["C_VRM"], rz=passives.get("RZ", 0.0),
        wiring=wiring, cff=passives.get("CFF", 0.0),
    )
    coefficients = ours.coefficients(parameters)
    grid = np.asarray(frequencies, dtype=float)
    fine = refined(grid)
    fine_z11 = list(responses.z11(coefficients, fine))
    resonance = peak(fine, fine_z11, "the model's Z11")
    return ModelResponse(
        z11=np.asarray(responses.z11(coefficients, grid), dtype=complex),
        h_vref=np.asarray(responses.h_vref(coefficients, grid), dtype=complex),
        resonance=resonance,
        low_frequency_h_vref=float(abs(responses.low_frequency_h_vref(coefficients))),
        h_vdd=np.asarray(responses.h_vdd(coefficients, grid), dtype=complex),
        zero_phase=zero_phase(fine, fine_z11, resonance, "the model's Z11"),
    )


def refined(frequencies):
    """REFINE points in each step of FREQUENCIES, evenly in log frequency, and the last point."""
    check_frequencies("the model's Z11", list(frequencies))
    steps = np.arange(REFINE) / REFINE
    logarithms = np.log10(frequencies)
    inner = logarithms[:-1, None] + steps[None, :] * np.diff(logarithms)[:, None]
    return [float(value) for value in 10 ** np.append(inner.reshape(-1), logarithms[-1])]


def expected_low_frequency(passives):
    return 2 * (1 + passives["RF1"] / passives["RF2"])


def run_corner(ldo, name, folder, load=LOAD, design=None):
    """The schematic's operating point and items at one corner and load, keyed with DESIGN when given."""
    corner = corners.corner(name)
    point, sweep = ngspice.small_signal(ldo, corner, load, Path(folder) / f"{name}_{load_label(load)}", supply=True)
    model = model_response(ldo, point, sweep.frequencies)
    return point, compare(name, model, sweep, expected_low_frequency(point.passives), load=load, design=design)


def run_extracted(ldo, name, folder, load, path, schematic, design=None):
    """The extracted netlist's operating point, its wiring and its items at one corner and load.

    SCHEMATIC is the schematic's operating point at the same corner and load, which gives
    the model its devices. The divider, CC, C_VRM and the wiring come from the netlist at PATH.
    """
    from . import wiring

    if (schematic.corner, schematic.load) != (name, load):
        raise CompareError(
            f"the schematic point is of {schematic.corner} at {load_label(schematic.load)}, not {name} at {load_label(load)}"
        )
    corner = corners.corner(name)
    found = wiring.wiring(path)
    point, sweep = ngspice.extracted_signal(
        ldo, corner, load, Path(folder) / f"{name}_{load_label(load)}_extracted", path,
    )
    model = model_response(ldo, schematic, sweep.frequencies, point.passives, found.values)
    return point, found, compare(name, model, sweep, expected_low_frequency(point.passives), "extracted", load, design)


# PRINTING

def row_line(row):
    verdict = "ok" if row.passed else "MISS"
    return (
        f"  {row.quantity:<16} {row.frequency:>11.4g} {row.model:>12.5g} {row.ngspice:>12.5g} "
        f"{row.difference:>+9.3f}  {verdict}"
    )


def substrate_text(label, device):
    if device.isub is None:
        return "isub not probed"
    drain, gate, source, body = ngspice.TERMINALS[label]
    where = "in gm and gds" if body == source else f"drain to {body} in the model"
    return (
        f"isub {device.isub:.3g} A, dIsub/dVgs {device.gm_isub:.3g} S, dIsub/dVds {device.gds_isub:.3g} S ({where})"
    )


def point_lines(point):
    mp = point.devices["MP"]
    passives = point.passives
    lines = [
        f"  VOUT {point.nodes['VOUT']:.4f} V, GATE {point.nodes['GATE']:.4f} V, VFB {point.nodes['VFB']:.4f} V",
        f"  MP gm {mp.gm * 1e3:.3f} mS, gds {mp.gds * 1e3:.4f} mS, Cgs {mp.cgs * 1e12:.3f} pF, "
        f"Cgd {mp.cgd * 1e12:.3f} pF, Cgb {mp.cgb * 1e12:.3f} pF, Cdb {mp.cdb * 1e12:.3f} pF",
        f"  MP {substrate_text('MP', mp)}",
    ]
    for label in ("M1", "M2", "M3", "M4", "MT"):
        device = point.devices[label]
        lines.append(
            f"  {label} gm {device.gm * 1e6:.2f} uS, gds {device.gds * 1e9:.2f} nS, {substrate_text(label, device)}"
        )
    lines.append(
        f"  RF1 {passives['RF1'] / 1e3:.3f} kOhm, RF2 {passives['RF2'] / 1e3:.3f} kOhm, "
        f"CC {passives['CC'] * 1e12:.2f} pF, C_VRM {passives['C_VRM'] * 1e12:.2f} pF"
        + (f", CFF {passives['CFF'] * 1e12:.2f} pF" if "CFF" in passives else "")
    )
    return lines


def extracted_lines(point, found):
    passives = point.passives
    nodes = point.nodes
    lines = [
        f"  VOUT {nodes['VOUT']:.4f} V, GATE {nodes['GATE']:.4f} V, VFB {nodes['VFB']:.4f} V, "
        f"D1 {nodes['D1']:.4f} V, TAIL {nodes['TAIL']:.4f} V",
        "  devices from the schematic's operating point above",
        f"  RF1 {passives['RF1'] / 1e3:.3f} kOhm, RF2 {passives['RF2'] / 1e3:.3f} kOhm, "
        f"CC {passives['CC'] * 1e12:.2f} pF, C_VRM {passives['C_VRM'] * 1e12:.2f} pF",
        "  wiring " + ", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in found.values.items()),
    ]
    if found.lumped:
        lines.append(
            "  taken to VSS: " + ", ".join(f"{first}-{second} {value * 1e15:.2f} fF" for first, second, value in found.lumped)
        )
    return lines


def item_lines(item):
    header = f"  {'quantity':<16} {'Hz':>11} {'model':>12} {'ngspice':>12} {'diff':>9}"
    return [f"{item.key}", header, *[row_line(row) for row in item.rows], f"  {'pass' if item.passed else 'MISS'}: {item.figure}"]
