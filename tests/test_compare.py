import cmath
import math
import types

import numpy as np
import pytest

import laddroopsizer.model
from laddroopsizer import cli, pending
from laddroopsizer.model import compare
from laddroopsizer.model.compare import CompareError, ModelResponse
from laddroopsizer.model.ngspice import Sweep
from laddroopsizer.model.operating import OperatingPoint

FREQUENCIES = np.logspace(0, 9, 361)
# a second-order response in the shape of the model, Q of 1 at 2 MHz
STUB = dict(m1=1.26e7, m2=1.58e14, m3=-5.6e9, m4=-1.6e13, m8=0.0, m9=2.37e14)


def second_order(m1, m2, m3, m4, m8, m9):
    s = 2j * math.pi * FREQUENCIES
    denominator = s**2 + m1 * s + m2
    return -(m3 * s + m4) / denominator, 2 * (m8 * s + m9) / denominator


def stub_response(**changes):
    coefficients = dict(STUB, **changes)
    z11, h_vref = second_order(**coefficients)
    peak = FREQUENCIES[np.abs(z11).argmax()]
    return ModelResponse(z11, h_vref, peak, 2 * coefficients["m9"] / coefficients["m2"])


def stub_sweep():
    z11, h_vref = second_order(**STUB)
    return Sweep(list(FREQUENCIES), list(z11), list(h_vref))


def items_by_quantity(model, sweep=None, expected=3.0):
    items = compare.compare("tt", model, sweep or stub_sweep(), expected)
    return {item.key.rsplit(":", 1)[1]: item for item in items}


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
    frequencies = [1.0, 2.0, 3.0, 4.0, 5.0]
    values = [1.0, 4.0, 2.0, 3.0, 1.0]
    if order < 0:
        values = [1.0, 3.0, 2.0, 4.0, 1.0]
    assert compare.peak(frequencies, values) == (2.0 if order > 0 else 4.0)


def test_peak_at_the_end_of_the_sweep_fails():
    with pytest.raises(CompareError, match="end of the sweep"):
        compare.peak([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])


def test_empty_band_fails():
    with pytest.raises(CompareError, match="no sweep point"):
        compare.band([1.0, 10.0, 100.0], 1e3)


# WHOLE CORNER

def test_matching_model_passes():
    items = items_by_quantity(stub_response())
    assert set(items) == {"resonance", "z11_magnitude", "z11_phase", "h_vref_magnitude", "h_vref_low_frequency"}
    assert all(item.passed for item in items.values())
    assert all(item.key.startswith("own:model:tt:schematic:") for item in items.values())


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
    short = ModelResponse(model.z11[:-1], model.h_vref, model.resonance, model.low_frequency_h_vref)
    with pytest.raises(CompareError, match="lengths"):
        compare.compare("tt", short, stub_sweep(), 3.0)


# MODEL WIRING

def test_model_response_calls_the_model(monkeypatch):
    calls = {}

    def parameters(ldo, point, rf1, rf2, cc, c_vrm, rz=0.0):
        calls["parameters"] = (rf1, rf2, cc, c_vrm, rz)
        return "parameters"

    ours = types.SimpleNamespace(parameters=parameters, coefficients=lambda p: STUB)
    responses = types.SimpleNamespace(
        z11=lambda c, f: np.ones(len(f)),
        h_vref=lambda c, f: 3 * np.ones(len(f)),
        resonance=lambda c, f: 2e6,
        low_frequency_h_vref=lambda c: 3.0,
    )
    monkeypatch.setattr(laddroopsizer.model, "ours", ours, raising=False)
    monkeypatch.setattr(laddroopsizer.model, "responses", responses, raising=False)
    point = OperatingPoint("tt", 5e-3, passives={"RF1": 2e4, "RF2": 4e4, "RZ": 0.0, "CC": 3e-11, "C_VRM": 1.5e-10})
    response = compare.model_response(None, point, FREQUENCIES[:3])
    assert calls["parameters"] == (2e4, 4e4, 3e-11, 1.5e-10, 0.0)
    assert response.resonance == 2e6 and response.low_frequency_h_vref == 3.0
    assert compare.expected_low_frequency(point) == pytest.approx(3.0)


# COMMAND

def fake_corner(passed):
    def run_corner(ldo, name, folder):
        point = OperatingPoint(name, 5e-3, nodes={"VOUT": 1.8, "GATE": 1.9, "VFB": 1.2})
        items = [compare.Item(compare.key(name, "z11_phase"), passed, "worst 30 deg", ())]
        return point, items
    return run_corner


@pytest.mark.parametrize("rows, passed, code", [
    ({}, False, 2),
    ({"own:model:*": "not built yet"}, False, 0),
    ({}, True, 0),
])
def test_command_exit(rows, passed, code, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(compare, "run_corner", fake_corner(passed))
    monkeypatch.setattr(compare, "point_lines", lambda point: [])
    monkeypatch.setattr(pending, "read", lambda: rows)
    assert cli.main(["compare", "--corners", "tt", "--runs", str(tmp_path)]) == code
    assert "own:model:tt:schematic:z11_phase" in capsys.readouterr().out
