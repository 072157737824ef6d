import cmath
import math
import re
import types
from pathlib import Path

import numpy as np
import pytest

import laddroopsizer.model
from laddroopsizer import cli, corners, pending
from laddroopsizer.block import starting_design
from laddroopsizer.model import compare, ngspice
from laddroopsizer.model.compare import CompareError, ModelResponse
from laddroopsizer.model.ngspice import Sweep
from laddroopsizer.model.operating import OperatingPoint
from laddroopsizer.spice import SpiceError

FREQUENCIES = np.logspace(0, 9, 361)
# a second-order response in the shape of the model, Q of 1 at 2 MHz
STUB = dict(m1=1.26e7, m2=1.58e14, m3=-5.6e9, m4=-1.6e13, m5=0.036, m6=3.4e8, m7=1.2e11, m8=0.0, m9=2.37e14)
KNOWN_POINT = Path(__file__).resolve().parents[1] / "designs" / "known_point.toml"
QUANTITIES = {"resonance", "z11_magnitude", "z11_phase", "h_vref_magnitude", "h_vref_low_frequency", "h_vdd_magnitude"}


def second_order(m1, m2, m3, m4, m5, m6, m7, m8, m9):
    s = 2j * math.pi * FREQUENCIES
    denominator = s**2 + m1 * s + m2
    return (
        -(m3 * s + m4) / denominator,
        2 * (m8 * s + m9) / denominator,
        2 * (m5 * s**2 + m6 * s + m7) / denominator,
    )


def stub_response(zero_phase=None, **changes):
    coefficients = dict(STUB, **changes)
    z11, h_vref, h_vdd = second_order(**coefficients)
    peak = FREQUENCIES[np.abs(z11).argmax()]
    return ModelResponse(z11, h_vref, peak, 2 * coefficients["m9"] / coefficients["m2"], h_vdd, zero_phase)


def stub_sweep(**changes):
    z11, h_vref, h_vdd = second_order(**STUB)
    values = dict(frequencies=list(FREQUENCIES), z11=list(z11), h_vref=list(h_vref), h_vdd=list(h_vdd))
    return Sweep(**dict(values, **changes))


def items_by_quantity(model, sweep=None, expected=3.0):
    items = compare.compare("tt", model, sweep or stub_sweep(), expected)
    return {item.key.rsplit(":", 1)[1]: item for item in items}


def with_value(values, index, value):
    changed = list(values)
    changed[index] = value
    return changed


# LIMITS

@pytest.mark.parametrize("ratio, passed", [(1.251, False), (1.249, True), (0.749, False), (0.751, True)])
def test_resonance_limit(ratio, passed):
    assert compare.resonance_item("k", ratio * 1e6, 1e6).passed is passed


@pytest.mark.parametrize("decibels, passed", [(3.01, False), (2.99, True), (-3.01, False), (-2.99, True)])
def test_magnitude_limit(decibels, passed):
    model = [10 ** (decibels / 20)]
    assert compare.magnitude_item("k", "z11_ohm", [1e3], model, [1.0]).passed is passed


@pytest.mark.parametrize("degrees, passed", [(20.1, False), (19.9, True), (-20.1, False), (-19.9, True)])
def test_phase_limit(degrees, passed):
    model = [cmath.rect(1.0, math.radians(degrees))]
    assert compare.phase_item("k", "z11_deg", [1e3], model, [1.0]).passed is passed


@pytest.mark.parametrize("error, passed", [(0.0101, False), (0.0099, True), (-0.0101, False), (-0.0099, True)])
def test_low_frequency_limit(error, passed):
    assert compare.low_frequency_item("k", 3.0 * (1 + error), 3.0, 3.0).passed is passed
    assert compare.low_frequency_item("k", 3.0, 3.0 * (1 + error), 3.0).passed is passed


def test_phase_wraps_across_180_degrees():
    model = [cmath.rect(1.0, math.radians(179))]
    measured = [cmath.rect(1.0, math.radians(-179))]
    assert compare.phase_item("k", "z11_deg", [1e3], model, measured).rows[0].difference == pytest.approx(-2)


# WORST POINTS

def test_worst_in_both_orders():
    assert compare.worst([1.0, -3.0]) == 1
    assert compare.worst([-3.0, 1.0]) == 0
    with pytest.raises(CompareError):
        compare.worst([])


@pytest.mark.parametrize("order", [1, -1])
def test_magnitude_figure_names_the_worst_point(order):
    frequencies = [1e3, 2e3][::order]
    model = [10 ** (1 / 20), 10 ** (-2.5 / 20)][::order]
    item = compare.magnitude_item("k", "z11_ohm", frequencies, model, [1.0, 1.0])
    assert "-2.50 dB at 2000 Hz" in item.figure


@pytest.mark.parametrize("order", [1, -1])
def test_low_frequency_figure_names_the_worst(order):
    values = [3.0 * 1.002, 3.0 * 0.995][::order]
    item = compare.low_frequency_item("k", values[0], values[1], 3.0)
    assert "worst -0.500%" in item.figure


@pytest.mark.parametrize("order", [1, -1])
def test_peak_in_both_orders(order):
    # a decade a step, with the highest point's neighbours equal, so the vertex is on the point
    frequencies = [1.0, 10.0, 100.0, 1e3, 1e4]
    values = [1.0, 4.0, 1.0, 3.0, 1.0][::order]
    assert compare.peak(frequencies, values) == pytest.approx(10.0 if order > 0 else 1e3, rel=1e-12)


def plateau(frequencies, top=2.0e7, width=1.5):
    """|Z11| of a broad parallel resonance at TOP, flat within 0.1 dB over an octave either side."""
    f = np.asarray(frequencies)
    return 20.0 / (1 + 1j * (f / top - top / f) / width)


def test_peak_between_sweep_points_on_a_plateau():
    # at 40 points a decade the highest point lies 2.7% below the true peak at 20.5 MHz
    frequencies = list(np.logspace(6, 8, 81))
    values = list(plateau(frequencies, top=2.05e7))
    levels = [abs(value) for value in values]
    highest = frequencies[levels.index(max(levels))]
    assert abs(highest / 2.05e7 - 1) > 0.02
    assert compare.peak(frequencies, values) == pytest.approx(2.05e7, rel=1e-4)


@pytest.mark.parametrize("shift", [0.45, 0.55])
def test_peak_read_just_below_and_above_half_a_step(shift):
    # a symmetric peak in log frequency, SHIFT of a step above the point below it
    frequencies = list(np.logspace(5, 7, 81))
    step = math.log10(frequencies[1] / frequencies[0])
    top = frequencies[40] * 10 ** (shift * step)
    values = [10 ** (-((math.log10(f / top)) ** 2)) for f in frequencies]
    assert compare.peak(frequencies, values) == pytest.approx(top, rel=1e-9)


def test_peak_of_two_equal_points_lies_halfway():
    assert compare.peak([1.0, 2.0, 4.0, 8.0], [1.0, 2.0, 2.0, 1.0]) == pytest.approx(2 ** 1.5)


# ZERO PHASE

def falling(crossing, frequencies):
    """A value whose phase falls through zero at CROSSING, linearly in log frequency."""
    return [cmath.rect(1.0, math.radians(-10 * math.log10(f / crossing))) for f in frequencies]


@pytest.mark.parametrize("offset", [-1e-3, 1e-3, 0.0])
def test_zero_phase_just_before_and_after_a_sweep_point(offset):
    frequencies = list(np.logspace(6, 8, 81))
    crossing = frequencies[40] * 10 ** offset
    found = compare.zero_phase(frequencies, falling(crossing, frequencies), 2e7)
    assert found == pytest.approx(crossing, rel=1e-9)


def test_zero_phase_of_the_plateau_is_its_resonance():
    frequencies = list(np.logspace(6, 8, 81))
    assert compare.zero_phase(frequencies, list(plateau(frequencies)), 2e7) == pytest.approx(2e7, rel=1e-3)


def test_no_zero_phase_crossing_is_none():
    frequencies = [1e6, 2e6, 4e6, 8e6]
    always_above = [cmath.rect(1.0, math.radians(degrees)) for degrees in (30, 10, 1, 5)]
    assert compare.zero_phase(frequencies, always_above, 2e6) is None

    # rising through zero, and wrapping from +179 to -179 deg, are not the falling zero of a resonance
    rising = [cmath.rect(1.0, math.radians(degrees)) for degrees in (-30, -10, 10, 30)]
    assert compare.zero_phase(frequencies, rising, 2e6) is None
    wrapped = [cmath.rect(1.0, math.radians(degrees)) for degrees in (170, 179, -179, -170)]
    assert compare.zero_phase(frequencies, wrapped, 2e6) is None


@pytest.mark.parametrize("near, expected", [(1.1e3, 1e3), (0.9e5, 1e5), (1e4, 1e3)])
def test_zero_phase_nearest_the_peak_in_both_orders(near, expected):
    # falling through zero at 1 kHz and at 100 kHz, rising in between; equally far picks the first
    frequencies = list(np.logspace(2, 6, 161))
    phases = [20 * math.sin(math.pi * math.log10(f / 1e3)) for f in frequencies]
    values = [cmath.rect(1.0, math.radians(-degrees)) for degrees in phases]
    assert compare.zero_phase(frequencies, values, near) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("frequencies, values, message", [
    ([], [], "the sweep is empty"),
    ([1.0, 2.0], [1.0], "1 values on 2 frequencies"),
    ([1.0, 1.0, 3.0], [1.0, 2.0, 1.0], "must rise"),
    ([0.0, 1.0, 3.0], [1.0, 2.0, 1.0], "finite and positive"),
    ([1.0, float("nan"), 3.0], [1.0, 2.0, 1.0], "finite and positive"),
    ([1.0, 2.0, 3.0], [1.0, 0j, 1.0], "Z11 at 2 Hz is zero"),
    ([1.0, 2.0, 3.0], [1.0, complex("nan"), 1.0], "Z11 at 2 Hz is .*not a finite number"),
])
@pytest.mark.parametrize("reader", ["peak", "zero_phase"])
def test_garbled_sweep_fails_both_readers(reader, frequencies, values, message):
    with pytest.raises(CompareError, match=message):
        if reader == "peak":
            compare.peak(frequencies, values)
        else:
            compare.zero_phase(frequencies, values, 2.0)


@pytest.mark.parametrize("near", [0.0, float("inf")])
def test_zero_phase_near_nothing_fails(near):
    with pytest.raises(CompareError, match="the frequency near the zero phase"):
        compare.zero_phase([1.0, 2.0, 3.0], [1.0, 2.0, 1.0], near)


def test_peak_at_the_end_of_the_sweep_fails():
    with pytest.raises(CompareError, match="end of the sweep"):
        compare.peak([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])


def test_empty_band_fails():
    with pytest.raises(CompareError, match="no sweep point"):
        compare.band([10.0, 100.0, 1e3], 10.0)


def test_band_starts_at_the_first_point():
    assert compare.band([1.0, 10.0, 100.0, 1e3], 200.0) == [0, 1, 2]
    assert compare.band([1.0, 10.0, 100.0, 1e3], 199.0) == [0, 1]


@pytest.mark.parametrize("values, fall", [
    ([1.0, 2.0, 4.0, 2.0, 1.0], (6.02, 6.02)),
    ([1.0, 3.0, 4.0, 2.0, 1.0], (2.50, 6.02)),
    ([1.0, 2.0, 4.0, 3.0, 1.0], (6.02, 2.50)),
])
def test_sharpness_at_half_and_twice(values, fall):
    found = compare.sharpness([1.0, 2.0, 4.0, 8.0, 16.0], values, 4.0)
    assert found == pytest.approx(fall, abs=0.005)


def test_sharpness_outside_the_sweep_fails():
    with pytest.raises(CompareError, match="does not reach half and twice"):
        compare.sharpness([1.0, 2.0, 4.0, 8.0], [1.0, 2.0, 4.0, 1.0], 5.0)


# GARBLED INPUT

def test_peak_of_an_empty_sweep_fails():
    with pytest.raises(CompareError, match="empty"):
        compare.peak([], [])


def test_peak_of_a_nan_fails():
    with pytest.raises(CompareError, match="Z11 at 2 Hz is nan, not a finite number"):
        compare.peak([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0])


@pytest.mark.parametrize("call, message", [
    (lambda: compare.decibels(0.0), "a value in decibels is zero"),
    (lambda: compare.decibels(float("nan")), "a value in decibels is nan, not a finite number"),
    (lambda: compare.phase_difference(1.0, 0j), "the ngspice value is zero"),
    (lambda: compare.phase_difference(0j, 1.0), "the model's value is zero"),
    (lambda: compare.magnitude_item("k", "z11_ohm", [1e3], [1.0], [0.0]), "ngspice z11_ohm at 1000 Hz is zero"),
    (lambda: compare.low_frequency_item("k", 3.0, 0.0, 3.0), "ngspice low-frequency H_VREF is zero"),
    (lambda: compare.low_frequency_item("k", 3.0, 3.0, 0.0), "netlist's low-frequency H_VREF is zero"),
    (lambda: compare.resonance_item("k", 1e6, 0.0), "ngspice resonance is zero"),
    (lambda: compare.resonance_item("k", float("nan"), 1e6), "model's resonance is nan"),
])
def test_zero_values_fail(call, message):
    with pytest.raises(CompareError, match=message):
        call()


def test_empty_sweep_fails():
    model = ModelResponse(np.array([]), np.array([]), 2e6, 3.0, np.array([]))
    with pytest.raises(CompareError, match="the sweep is empty"):
        compare.compare("tt", model, Sweep([], [], [], []), 3.0)


def test_sweep_without_the_supply_fails():
    with pytest.raises(CompareError, match="the ngspice sweep has no H_VDD"):
        compare.compare("tt", stub_response(), stub_sweep(h_vdd=None), 3.0)
    model = stub_response()
    with pytest.raises(CompareError, match="the model has no H_VDD"):
        compare.compare("tt", ModelResponse(**{**model.__dict__, "h_vdd": None}), stub_sweep(), 3.0)


@pytest.mark.parametrize("response", ["z11", "h_vref", "h_vdd"])
def test_nan_in_the_sweep_fails(response):
    sweep = stub_sweep()
    sweep = Sweep(**{**sweep.__dict__, response: with_value(getattr(sweep, response), 40, complex("nan+0j"))})
    with pytest.raises(CompareError, match=rf"the ngspice {response.upper()} at 10 Hz is \(nan\+0j\), not a finite number"):
        compare.compare("tt", stub_response(), sweep, 3.0)


@pytest.mark.parametrize("response", ["z11", "h_vref", "h_vdd"])
def test_nan_in_the_model_fails(response):
    model = stub_response()
    changed = np.array(getattr(model, response))
    changed[40] = np.nan
    with pytest.raises(CompareError, match=rf"the model's {response.upper()} at 10 Hz is \(nan\+0j\), not a finite number"):
        compare.compare("tt", ModelResponse(**{**model.__dict__, response: changed}), stub_sweep(), 3.0)


@pytest.mark.parametrize("response", ["z11", "h_vref", "h_vdd"])
@pytest.mark.parametrize("index, frequency", [(0, "1"), (200, "1e+05")])
def test_zero_in_the_sweep_fails(response, index, frequency):
    sweep = stub_sweep()
    sweep = Sweep(**{**sweep.__dict__, response: with_value(getattr(sweep, response), index, 0j)})
    with pytest.raises(CompareError, match=re.escape(f"the ngspice {response.upper()} at {frequency} Hz is zero")):
        compare.compare("tt", stub_response(), sweep, 3.0)


# WHOLE CORNER

def test_matching_model_passes():
    items = items_by_quantity(stub_response())
    assert set(items) == QUANTITIES
    assert all(item.passed for item in items.values())
    assert all(item.key.startswith("own:model:tt:schematic:") for item in items.values())
    assert items["z11_magnitude"].rows[0].frequency == FREQUENCIES[0]


def test_keys_name_every_load_but_the_first():
    assert compare.key("tt", "z11_phase") == "own:model:tt:schematic:z11_phase"
    assert compare.key("tt", "z11_phase", load=5e-3) == "own:model:tt:schematic:z11_phase"
    assert compare.key("tt", "z11_phase", load=50e-6) == "own:model:tt:schematic:50uA:z11_phase"
    assert compare.key("ss_cold", "resonance", "extracted", 50e-6) == "own:model:ss_cold:extracted:50uA:resonance"
    assert compare.key("tt", "z11_phase", design="known_point") == "own:model:known_point:tt:schematic:z11_phase"
    items = compare.compare("tt", stub_response(), stub_sweep(), 3.0, load=50e-6, design="known_point")
    assert all(item.key.startswith("own:model:known_point:tt:schematic:50uA:") for item in items)
    items = compare.compare("ff_hot", stub_response(), stub_sweep(), 3.0, load=50e-6)
    assert all(item.key.startswith("own:model:ff_hot:schematic:50uA:") for item in items)
    items = compare.compare("ss_cold", stub_response(), stub_sweep(), 3.0, "extracted", 50e-6)
    assert {item.key for item in items} == {f"own:model:ss_cold:extracted:50uA:{quantity}" for quantity in QUANTITIES}
    items = compare.compare("tt", stub_response(), stub_sweep(), 3.0, "extracted")
    assert "own:model:tt:extracted:h_vdd_magnitude" in {item.key for item in items}


# SUPPLY TRANSFER

def scaled_h_vdd(factor_at):
    """The stub model with its H_VDD scaled by factor_at(frequency)."""
    model = stub_response()
    factors = np.array([factor_at(frequency) for frequency in FREQUENCIES])
    return ModelResponse(**{**model.__dict__, "h_vdd": model.h_vdd * factors})


@pytest.mark.parametrize("decibels, passed", [(3.01, False), (2.99, True), (-3.01, False), (-2.99, True)])
def test_h_vdd_limit(decibels, passed):
    items = items_by_quantity(scaled_h_vdd(lambda frequency: 10 ** (decibels / 20)))
    assert items["h_vdd_magnitude"].passed is passed
    assert all(item.passed for name, item in items.items() if name != "h_vdd_magnitude")


@pytest.mark.parametrize("order", [1, -1])
def test_h_vdd_figure_names_the_worst_point(order):
    # +1 dB at 1 kHz and -2.5 dB at 10 kHz, or the other way round, both inside the band
    low, high = [10 ** (1 / 20), 10 ** (-2.5 / 20)][::order]
    item = items_by_quantity(scaled_h_vdd(lambda frequency: {1e3: low, 1e4: high}.get(frequency, 1.0)))["h_vdd_magnitude"]
    assert item.passed
    assert f"-2.50 dB at {'1e+04' if order > 0 else '1000'} Hz" in item.figure


def test_h_vdd_is_judged_from_the_first_point_to_half_the_resonance():
    resonance = compare.peak(list(FREQUENCIES), stub_sweep().z11)
    below = FREQUENCIES[FREQUENCIES <= resonance / 2][-1]
    above = FREQUENCIES[FREQUENCIES > resonance / 2][0]
    for frequency, passed in ((FREQUENCIES[0], False), (below, False), (above, True)):
        item = items_by_quantity(scaled_h_vdd(lambda f: 2.0 if f == frequency else 1.0))["h_vdd_magnitude"]
        assert item.passed is passed, frequency


def test_resonance_figure_gives_the_fall_of_the_peak():
    item = items_by_quantity(stub_response())["resonance"]
    assert "ngspice |Z11|" in item.figure and "dB down at half" in item.figure


def test_resonance_figure_gives_both_zero_phases():
    item = items_by_quantity(stub_response(zero_phase=1.9e6))["resonance"]
    measured = compare.zero_phase(list(FREQUENCIES), stub_sweep().z11, 2e6)
    assert f"zero phase at 1.9e+06 Hz against {measured:.4g} Hz" in item.figure


@pytest.mark.parametrize("crossings, text", [
    ((None, 2e6), "zero phase at no crossing against 2e+06 Hz"),
    ((2e6, None), "zero phase at 2e+06 Hz against no crossing"),
])
def test_missing_zero_phase_is_printed_and_not_judged(crossings, text):
    item = compare.resonance_item("k", 1e6, 1e6, crossings=crossings)
    assert item.passed and text in item.figure
    assert not compare.resonance_item("k", 1.3e6, 1e6, crossings=crossings).passed




def test_flipped_m4_fails_only_on_the_phase():
    items = items_by_quantity(stub_response(m4=-STUB["m4"]))
    assert not items["z11_phase"].passed
    assert items["z11_magnitude"].passed


def test_slow_model_fails_on_resonance_and_magnitude():
    items = items_by_quantity(stub_response(m2=STUB["m2"] / 4))
    assert not items["resonance"].passed
    assert not items["z11_magnitude"].passed


def test_model_of_another_length_fails():
    model = stub_response()
    short = ModelResponse(model.z11[:-1], model.h_vref, model.resonance, model.low_frequency_h_vref, model.h_vdd)
    with pytest.raises(CompareError, match="lengths"):
        compare.compare("tt", short, stub_sweep(), 3.0)
    short = ModelResponse(model.z11, model.h_vref, model.resonance, model.low_frequency_h_vref, model.h_vdd[1:])
    with pytest.raises(CompareError, match="lengths"):
        compare.compare("tt", short, stub_sweep(), 3.0)


def test_extracted_run_needs_the_schematic_point_of_its_corner_and_load():
    point = OperatingPoint("tt", 5e-3)
    with pytest.raises(CompareError, match="the schematic point is of tt at 5mA, not ss_cold at 5mA"):
        compare.run_extracted(None, "ss_cold", "unused", 5e-3, "unused.spice", point)
    with pytest.raises(CompareError, match="the schematic point is of tt at 5mA, not tt at 50uA"):
        compare.run_extracted(None, "tt", "unused", 50e-6, "unused.spice", point)


# MODEL WIRING

def stub_model(monkeypatch, calls, z11):
    def parameters(ldo, point, rf1, rf2, cc, c_vrm, rz=0.0, wiring=None, cff=0.0):
        calls["parameters"] = (point.corner, rf1, rf2, cc, c_vrm, rz, wiring)
        calls["cff"] = cff
        return "parameters"

    def grid(c, f):
        calls.setdefault("grids", []).append(len(f))
        return z11(np.asarray(f))

    ours = types.SimpleNamespace(parameters=parameters, coefficients=lambda p: STUB)
    responses = types.SimpleNamespace(
        z11=grid,
        h_vref=lambda c, f: 3 * np.ones(len(f)),
        h_vdd=lambda c, f: 1e-3 * np.ones(len(f)),
        low_frequency_h_vref=lambda c: 3.0,
    )
    monkeypatch.setattr(laddroopsizer.model, "ours", ours, raising=False)
    monkeypatch.setattr(laddroopsizer.model, "responses", responses, raising=False)


POINT = OperatingPoint("tt", 5e-3, passives={"RF1": 2e4, "RF2": 4e4, "RZ": 0.0, "CC": 3e-11, "C_VRM": 1.5e-10})


def test_model_response_reads_peak_and_zero_phase_on_a_finer_grid(monkeypatch):
    calls = {}
    stub_model(monkeypatch, calls, plateau)
    frequencies = list(np.logspace(6, 8, 81))
    response = compare.model_response(None, POINT, frequencies)
    assert calls["grids"] == [801, 81]
    assert response.resonance == pytest.approx(2e7, rel=1e-6)
    assert response.zero_phase == pytest.approx(2e7, rel=1e-6)


def test_model_peak_at_the_end_of_the_sweep_fails(monkeypatch):
    stub_model(monkeypatch, {}, lambda f: 1 + 1j * f / 1e9)
    with pytest.raises(CompareError, match="peaks at the end of the sweep"):
        compare.model_response(None, POINT, list(np.logspace(0, 5, 201)))


def test_model_without_a_zero_phase_gives_none(monkeypatch):
    stub_model(monkeypatch, {}, lambda f: plateau(f) * 1j)
    assert compare.model_response(None, POINT, list(np.logspace(6, 8, 81))).zero_phase is None


def test_model_response_calls_the_model(monkeypatch):
    calls = {}

    stub_model(monkeypatch, calls, plateau)
    point = POINT
    response = compare.model_response(None, point, FREQUENCIES)
    assert calls["parameters"] == ("tt", 2e4, 4e4, 3e-11, 1.5e-10, 0.0, None)
    assert response.resonance == pytest.approx(2e7, rel=1e-6) and response.low_frequency_h_vref == 3.0
    assert list(response.h_vdd) == [1e-3] * len(FREQUENCIES)
    assert compare.expected_low_frequency(point.passives) == pytest.approx(3.0)

    # the extracted netlist's passives and wiring with the schematic's devices
    extracted = {"RF1": 2.1e4, "RF2": 4e4, "CC": 3.1e-11, "C_VRM": 1.6e-10}
    compare.model_response(None, point, FREQUENCIES, extracted, {"c_vout": 7e-12})
    assert calls["parameters"] == ("tt", 2.1e4, 4e4, 3.1e-11, 1.6e-10, 0.0, {"c_vout": 7e-12})
    assert calls["cff"] == 0.0

    # CFF where the netlist has one
    compare.model_response(None, point, FREQUENCIES, {**extracted, "CFF": 9e-12})
    assert calls["cff"] == 9e-12


# COMMAND

def fake_corner(passed, extracted_passed=None, calls=None):
    extracted_passed = passed if extracted_passed is None else extracted_passed
    calls = [] if calls is None else calls

    def run_corner(ldo, name, folder, load, design=None):
        calls.append(("schematic", ldo, Path(folder), design))
        point = OperatingPoint(name, load, nodes={"VOUT": 1.8, "GATE": 1.9, "VFB": 1.2})
        items = [compare.Item(compare.key(name, "z11_phase", load=load, design=design), passed, "worst 30 deg", ())]
        return point, items

    def run_extracted(ldo, name, folder, load, path, schematic, design=None):
        assert (schematic.corner, schematic.load) == (name, load)
        calls.append(("extracted", path, design))
        point = OperatingPoint(name, load)
        items = [compare.Item(compare.key(name, "z11_phase", "extracted", load, design), extracted_passed, "worst 40 deg", ())]
        return point, None, items
    return run_corner, run_extracted


def command(rows, passed, monkeypatch, tmp_path, capsys, extracted_passed=None, options=(), calls=None):
    run_corner, run_extracted = fake_corner(passed, extracted_passed, calls)
    monkeypatch.setattr(compare, "run_corner", run_corner)
    monkeypatch.setattr(compare, "run_extracted", run_extracted)
    monkeypatch.setattr(compare, "point_lines", lambda point: [])
    monkeypatch.setattr(compare, "extracted_lines", lambda point, found: [])
    monkeypatch.setattr(pending, "read", lambda: rows)
    code = cli.main(["compare", "--corners", "tt", "--runs", str(tmp_path), *options])
    return code, capsys.readouterr()


@pytest.mark.parametrize("rows, passed, code", [
    ({}, False, 2),
    ({"own:model:*": "not built yet"}, False, 0),
    ({}, True, 0),
    ({"own:model:*": "not built yet"}, True, 2),
])
def test_command_exit(rows, passed, code, monkeypatch, tmp_path, capsys):
    found, output = command(rows, passed, monkeypatch, tmp_path, capsys)
    assert found == code
    for netlist in compare.NETLISTS:
        assert f"own:model:tt:{netlist}:z11_phase" in output.out
        assert f"own:model:tt:{netlist}:50uA:z11_phase" in output.out


def test_default_design_compares_the_default_extracted_netlist(monkeypatch, tmp_path, capsys):
    calls = []
    found, output = command({}, True, monkeypatch, tmp_path, capsys, calls=calls)
    assert found == 0
    schematic = [call for call in calls if call[0] == "schematic"]
    assert {call[2:] for call in schematic} == {(tmp_path, None)}
    assert {call[1:] for call in calls if call[0] == "extracted"} == {(cli.EXTRACTED, None)}


def test_design_file_is_keyed_by_its_name_and_runs_the_schematic_only(monkeypatch, tmp_path, capsys):
    calls = []
    found, output = command({}, True, monkeypatch, tmp_path, capsys, options=["--design", str(KNOWN_POINT)], calls=calls)
    assert found == 0
    assert {call[0] for call in calls} == {"schematic"}
    assert all(call[1].cff.units == 5 and call[2:] == (tmp_path / "known_point", "known_point") for call in calls)
    assert "corner tt, 5mA, schematic of " in output.out
    assert "own:model:known_point:tt:schematic:z11_phase: pass: worst 30 deg" in output.out
    assert "own:model:known_point:tt:schematic:50uA:z11_phase: pass: worst 30 deg" in output.out
    assert "no extracted netlist compared of " in output.out


def test_design_file_with_its_extracted_netlist(monkeypatch, tmp_path, capsys):
    calls = []
    options = ["--design", str(KNOWN_POINT), "--extracted", "known.spice"]
    found, output = command({}, False, monkeypatch, tmp_path, capsys, options=options, calls=calls)
    assert found == 2
    assert {call[1:] for call in calls if call[0] == "extracted"} == {("known.spice", "known_point")}
    assert "own:model:known_point:tt:extracted:z11_phase: MISS, not listed: worst 40 deg" in output.out


def test_missing_design_file_fails(monkeypatch, tmp_path, capsys):
    found, output = command({}, True, monkeypatch, tmp_path, capsys, options=["--design", str(tmp_path / "none.toml")])
    assert found == 2
    assert "none.toml" in output.err


def test_extracted_miss_alone_fails_the_command(monkeypatch, tmp_path, capsys):
    found, output = command({}, True, monkeypatch, tmp_path, capsys, extracted_passed=False)
    assert found == 2
    assert "own:model:tt:schematic:z11_phase: pass: worst 30 deg" in output.out
    assert "own:model:tt:extracted:z11_phase: MISS, not listed: worst 40 deg" in output.out
    assert "2 model item(s) miss without a pending row" in output.err


def test_listed_pass_names_the_row_to_remove(monkeypatch, tmp_path, capsys):
    rows = {"own:model:tt:schematic:50uA:*": "was missing"}
    found, output = command(rows, True, monkeypatch, tmp_path, capsys)
    assert found == 2
    assert "own:model:tt:schematic:z11_phase: pass: worst 30 deg" in output.out
    assert "own:model:tt:schematic:50uA:z11_phase: pass, still listed in signoff/pending" in output.out
    assert "1 model item(s) pass but are still listed" in output.err
    assert "the row own:model:tt:schematic:50uA:* still lists it: remove or narrow the row" in output.err


def test_unlisted_miss_and_listed_pass_are_both_named(monkeypatch, tmp_path, capsys):
    def run_corner(ldo, name, folder, load, design=None):
        point = OperatingPoint(name, load)
        return point, [compare.Item(compare.key(name, "z11_phase", load=load), load == 5e-3, "worst 30 deg", ())]

    def run_extracted(ldo, name, folder, load, path, schematic, design=None):
        return schematic, None, [compare.Item(compare.key(name, "z11_phase", "extracted", load), True, "worst 3 deg", ())]

    monkeypatch.setattr(compare, "run_corner", run_corner)
    monkeypatch.setattr(compare, "run_extracted", run_extracted)
    monkeypatch.setattr(compare, "point_lines", lambda point: [])
    monkeypatch.setattr(compare, "extracted_lines", lambda point, found: [])
    monkeypatch.setattr(pending, "read", lambda: {"own:model:tt:schematic:z11_phase": "was missing"})
    assert cli.main(["compare", "--corners", "tt", "--runs", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "1 model item(s) miss without a pending row" in error
    assert "1 model item(s) pass but are still listed" in error


def test_missing_extracted_netlist_fails_the_command(monkeypatch, tmp_path, capsys):
    run_corner, _ = fake_corner(True)
    monkeypatch.setattr(compare, "run_corner", run_corner)
    monkeypatch.setattr(compare, "point_lines", lambda point: [])
    monkeypatch.setattr(pending, "read", lambda: {})
    missing = tmp_path / "none.spice"
    assert cli.main(["compare", "--corners", "tt", "--runs", str(tmp_path), "--extracted", str(missing)]) == 2
    assert f"{missing} was not written" in capsys.readouterr().err


# EXTRACTED RUN

@pytest.mark.parametrize("vout, passed", [(1.5999, False), (1.6, True), (2.0, True), (2.0001, False), (0.2, False)])
def test_extracted_point_must_regulate(vout, passed):
    corner = corners.corner("tt")
    if passed:
        ngspice.regulating(corner, 5e-3, vout, "extracted netlist")
        return
    with pytest.raises(SpiceError, match=f"tt at 5 mA on the extracted netlist: VOUT = {vout:.4g} V is outside"):
        ngspice.regulating(corner, 5e-3, vout, "extracted netlist")


def test_extracted_netlist_with_other_mim_counts_fails(tmp_path):
    ldo = starting_design()
    path = tmp_path / "ldo18.spice"
    path.write_text("X0 VOUT gate sky130_fd_pr__cap_mim_m3_1 l=30 w=30\nX1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n")
    with pytest.raises(SpiceError, match=f"holds 1 CC units, the design {ldo.cc.units}"):
        ngspice.extracted_signal(ldo, corners.corner("tt"), 5e-3, tmp_path / "run", path)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("label, where", [("M2", "(drain to VSS in the model)"), ("M4", "(in gm and gds)")])
def test_substrate_text_says_where_the_model_takes_isub(label, where):
    from laddroopsizer.model.operating import DevicePoint
    device = DevicePoint(id=1e-6, vgs=1.0, vds=1.0, gm=1e-5, gds=1e-8, isub=1e-10, gm_isub=2e-9, gds_isub=1e-9)
    assert compare.substrate_text(label, device).endswith(where)
    assert compare.substrate_text(label, DevicePoint(id=1e-6, vgs=1.0, vds=1.0, gm=1e-5, gds=1e-8)) == "isub not probed"
