import dataclasses

import numpy as np
import pytest

from laddroopsizer import pending
from laddroopsizer.model import paper
from laddroopsizer.model.paper import TABLE_I
from laddroopsizer.model.responses import ModelError, low_frequency_h_vref, low_frequency_z11, resonance, z11

SWEEP = np.logspace(6, 9, 3001)


def peak(c):
    frequency = resonance(c, SWEEP)
    return frequency, abs(z11(c, [frequency])[0])


def test_table_i_resonates_at_56_mhz():
    frequency, _ = peak(paper.coefficients(TABLE_I))
    assert frequency == pytest.approx(56e6, rel=0.02)


def test_swapped_divider_misses_56_mhz():
    frequency, _ = peak(paper.coefficients(paper.swapped(TABLE_I)))
    assert abs(frequency / 56e6 - 1) > 0.3


def test_resonance_matches_the_lc_estimate():
    frequency, _ = peak(paper.coefficients(TABLE_I))
    assert frequency == pytest.approx(paper.resonance_estimate(TABLE_I), rel=0.02)


def test_derived_peak_matches_the_papers_spice_figure():
    # Section IV.A gives 29 ohm from SPICE and 36 ohm from its own model
    _, magnitude = peak(paper.coefficients(TABLE_I))
    assert magnitude == pytest.approx(29, rel=0.05)


def test_derived_peak_near_the_papers_model_figure():
    # Section IV.A gives 36 ohm from its model, which the derivation of (3) to (12) should reproduce
    _, magnitude = peak(paper.coefficients(TABLE_I))
    passed = abs(magnitude / 36 - 1) <= 0.05
    verdict = pending.judge("own:model:table_i:z11_peak", passed, f"{magnitude:.1f} ohm against 36 ohm", pending.read())
    print(f"own:model:table_i:z11_peak {magnitude:.1f} ohm against 36 ohm: {verdict}")


def test_printed_appendix_peaks_near_36_ohm():
    frequency, magnitude = peak(paper.appendix_coefficients(TABLE_I, printed=True))
    assert frequency == pytest.approx(56e6, rel=0.02)
    assert magnitude == pytest.approx(36, rel=0.05)


def test_appendix_agrees_with_the_derivation():
    derived = dataclasses.asdict(paper.coefficients(TABLE_I))
    appendix = dataclasses.asdict(paper.appendix_coefficients(TABLE_I))
    for name, value in derived.items():
        assert appendix[name] == pytest.approx(value, rel=0.02), name


def test_z11_sign():
    c = paper.coefficients(TABLE_I)
    assert c.m3 < 0 and c.m4 < 0
    assert abs(np.angle(z11(c, [1e3])[0], deg=True)) < 20

    # a flipped m4 sits near 180 deg
    flipped = dataclasses.replace(c, m4=-c.m4)
    assert abs(np.angle(z11(flipped, [1e3])[0], deg=True)) > 90


def test_low_frequency_figures():
    c = paper.coefficients(TABLE_I)
    assert low_frequency_z11(c) == pytest.approx(paper.dc_impedance(TABLE_I), rel=0.02)

    # the loop gain of about 50 leaves H_VREF 2 % short of the divider
    assert low_frequency_h_vref(c) == pytest.approx(2 * (1 + 1 / 5.4), rel=0.03)


def test_table_i_rests_at_1v2():
    assert paper.dc_output(TABLE_I) == pytest.approx(1.2, rel=0.01)
    assert abs(paper.dc_output(paper.swapped(TABLE_I)) - 1.2) > 1


@pytest.mark.parametrize("change, message", [
    ({"c_vrm": -300e-12}, "c_vrm must be positive"),
    ({"c_sb": -1e-15}, "c_sb must not be negative"),
    ({"rf2": 0.0}, "rf2 must be positive"),
    ({"gm_p": 0.0042}, "negative sign of Table I"),
    ({"lambda_n": float("nan")}, "lambda_n must be a finite number"),
    ({"gm_n": "7.8m"}, "gm_n must be a finite number"),
])
def test_garbled_parameters_fail(change, message):
    with pytest.raises(ModelError, match=message):
        dataclasses.replace(TABLE_I, **change)
