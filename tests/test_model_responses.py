import math

import numpy as np
import pytest

from laddroopsizer.model.responses import (
    Coefficients, ModelError, h_vdd, h_vref, low_frequency_h_vref, low_frequency_z11, resonance, z11,
)

# 1 / (s^2 + s + 1) scaled to a resonance at 1 MHz
OMEGA = 2 * math.pi * 1e6
SIMPLE = Coefficients(m1=0.1 * OMEGA, m2=OMEGA**2, m3=-OMEGA, m4=-0.01 * OMEGA**2,
                      m5=0.0, m6=0.0, m7=OMEGA**2, m8=0.0, m9=OMEGA**2)


def test_z11_is_resistive_and_positive_at_low_frequency():
    value = z11(SIMPLE, [1.0])[0]
    assert value.real == pytest.approx(0.01)
    assert abs(np.angle(value, deg=True)) < 1
    assert low_frequency_z11(SIMPLE) == pytest.approx(0.01)


def test_transfer_functions_are_peak_to_peak():
    assert h_vref(SIMPLE, [0.0])[0] == pytest.approx(2.0)
    assert h_vdd(SIMPLE, [0.0])[0] == pytest.approx(2.0)
    assert low_frequency_h_vref(SIMPLE) == pytest.approx(2.0)


def test_resonance_finds_the_peak():
    f = np.logspace(5, 7, 2001)
    assert resonance(SIMPLE, f) == pytest.approx(1e6, rel=0.01)


def test_sweep_that_stops_below_the_peak_fails():
    with pytest.raises(ModelError, match="end of the sweep"):
        resonance(SIMPLE, np.logspace(4, 5.9, 200))


def test_peak_one_point_before_the_end_is_found():
    f = np.logspace(5, 7, 2001)
    peak = int(np.abs(z11(SIMPLE, f)).argmax())
    assert resonance(SIMPLE, f[: peak + 2]) == f[peak]
    with pytest.raises(ModelError, match="end of the sweep"):
        resonance(SIMPLE, f[: peak + 1])


def test_sweep_that_starts_above_the_peak_fails():
    with pytest.raises(ModelError, match="first point"):
        resonance(SIMPLE, np.logspace(6.1, 8, 200))


@pytest.mark.parametrize("frequencies", [[1e6, 1e5, 1e7], [1e5, 1e6], [1e5, 1e5, 1e6]])
def test_sweep_out_of_order_fails(frequencies):
    with pytest.raises(ModelError, match="rising"):
        resonance(SIMPLE, frequencies)


@pytest.mark.parametrize("frequencies", [[-1.0], [math.nan], []])
def test_garbled_frequencies_fail(frequencies):
    with pytest.raises(ModelError, match="frequencies"):
        z11(SIMPLE, frequencies)


@pytest.mark.parametrize("value", [math.inf, "1", None])
def test_garbled_coefficient_fails(value):
    with pytest.raises(ModelError, match="m6 must be a finite number"):
        Coefficients(1.0, 1.0, -1.0, -1.0, 0.0, value, 0.0, 0.0, 1.0)


def test_zero_m2_fails():
    with pytest.raises(ModelError, match="m2 is zero"):
        Coefficients(1.0, 0.0, -1.0, -1.0, 0.0, 0.0, 0.0, 0.0, 1.0)


@pytest.mark.parametrize("value, message", [
    ([1e-20], "higher_vout must be a tuple"),
    ((1e-20, math.nan), r"higher_vout\[1\] must be a finite number"),
    (("1",), r"higher_vout\[0\] must be a finite number"),
    ((True,), r"higher_vout\[0\] must be a finite number"),
])
def test_garbled_higher_terms_fail(value, message):
    with pytest.raises(ModelError, match=message):
        Coefficients(1.0, 1.0, -1.0, -1.0, 0.0, 0.0, 0.0, 0.0, 1.0, higher_vout=value)


def test_higher_terms_rise_from_the_third_order():
    c = Coefficients(
        2.0, 3.0, -4.0, -5.0, 6.0, 7.0, 8.0, 9.0, 10.0, m0=0.5, m10=-0.25, m11=0.125, m12=0.75,
        higher_vout=(0.1, 0.01), higher_load=(-0.2,), higher_supply=(0.3,), higher_reference=(0.4, 0.04),
    )
    frequency = 0.3
    s = 2j * math.pi * frequency
    left = 0.01 * s**5 + 0.1 * s**4 + 0.5 * s**3 + s**2 + 2 * s + 3
    assert z11(c, [frequency])[0] == pytest.approx(-(-0.2 * s**3 - 0.25 * s**2 - 4 * s - 5) / left)
    assert h_vdd(c, [frequency])[0] == pytest.approx(2 * (0.3 * s**4 + 0.125 * s**3 + 6 * s**2 + 7 * s + 8) / left)
    assert h_vref(c, [frequency])[0] == pytest.approx(2 * (0.04 * s**4 + 0.4 * s**3 + 0.75 * s**2 + 9 * s + 10) / left)
