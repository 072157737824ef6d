import math
from dataclasses import replace

import numpy as np
import pytest

from laddroopsizer import cli, corners
from laddroopsizer.block import starting_design
from laddroopsizer.model import trends
from laddroopsizer.model.trends import Study, TrendError, Variant
from laddroopsizer.spice import SpiceError


# PAPER CIRCUIT

def test_paper_follows_every_trend(monkeypatch, capsys):
    def no_ngspice(*args, **kwargs):
        raise AssertionError("--paper-only ran ngspice")

    monkeypatch.setattr(trends, "our_studies", no_ngspice)
    assert cli.main(["trends", "--paper-only"]) == 0
    out = capsys.readouterr().out
    print(out)
    for trend in trends.TRENDS:
        row = next(line for line in out.splitlines() if line.startswith(trend.text))
        assert row.split()[len(trend.text.split())] == "follows", row


def test_paper_frequencies_follow_table_i():
    decap, _ = trends.paper_studies()
    assert decap.variants[1].resonance == pytest.approx(56.5e6, rel=0.005)
    assert decap.z11_frequencies == pytest.approx((113e6, 282.5e6), rel=0.005)
    assert decap.h_frequencies == pytest.approx((282.5e6, 2.825e9), rel=0.005)


# VERDICTS

@pytest.mark.parametrize("values, direction, word", [
    ([3.0, 2.0, 1.0], -1, "follows"),
    ([1.0, 2.0, 3.0], -1, "opposite"),
    ([1.0, 2.0, 3.0], +1, "follows"),
    ([3.0, 2.0, 1.0], +1, "opposite"),
    ([1.0, 3.0, 2.0], -1, "mixed"),
    ([3.0, 1.0, 2.0], -1, "mixed"),
    ([2.0, 2.0, 1.0], -1, "mixed"),  # a flat step is no trend
    ([2.0, 1.999, 1.0], -1, "follows"),
])
def test_verdict(values, direction, word):
    assert trends.verdict(values, direction) == word


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan], [1.0, None], ["1", "2"], [True, False]])
def test_garbled_trend_fails(values):
    with pytest.raises(TrendError):
        trends.verdict(values, -1)


def test_frequency_outside_the_sweep_fails():
    with pytest.raises(TrendError, match="outside the sweep"):
        trends.nearest([1.0, 10.0, 100.0], 200.0)


def test_peak_at_the_end_fails():
    response = trends.Response(np.array([1.0, 2.0, 3.0]), np.array([1.0, 2.0, 3.0]), np.zeros(3), np.zeros(3))
    with pytest.raises(TrendError, match="end of the sweep"):
        trends.peak(response)


# PRINTOUT

def fake_study(source, knob, h_vref):
    variants = tuple(
        Variant(f"size {index}", 1e6, (3.0 - index, 2.0 - index / 2), (value, value), (1.0 + index, 1.0 + index))
        for index, value in enumerate(h_vref)
    )
    return Study(source, knob, (2e6, 5e6), (5e6, 5e7), variants)


@pytest.mark.parametrize("h_vref, said", [
    ((3.0, 2.0, 1.0), "follows every trend"),
    ((1.0, 2.0, 3.0), "does not follow the follower's trend 'larger pass device lowers |H_VREF| at 5x resonance'"),
])
def test_departures_are_said_plainly(h_vref, said):
    studies = [
        *trends.paper_studies(),
        fake_study("ours ngspice", "decap", h_vref),
        fake_study("ours ngspice", "pass", h_vref),
        fake_study("ours model", "decap", h_vref),
        fake_study("ours model", "pass", h_vref),
    ]
    assert said in "\n".join(trends.lines(studies))


# OUR CIRCUIT ON NGSPICE

def test_design_without_decap_fails(tmp_path):
    ldo = replace(starting_design(), c_vrm=None)
    with pytest.raises(SpiceError, match="decap"):
        trends.schematic(ldo, corners.corner("tt"), 5e-3, tmp_path)
    assert not (tmp_path / "deck.sp").exists()


def test_supply_sweep_matches_the_model(tmp_path):
    # one run: H_VDD from the alter on VIN against the model's (25), below half the resonance
    ldo = starting_design()
    point, measured = trends.schematic(ldo, corners.corner("tt"), 5e-3, tmp_path)
    modelled = trends.our_model(ldo, point, measured.frequencies)
    band = (measured.frequencies >= 1e3) & (measured.frequencies <= trends.peak(measured) / 2)
    assert band.sum() > 100
    decibels = 20 * np.log10(np.abs(modelled.h_vdd[band]) / np.abs(measured.h_vdd[band]))
    degrees = np.angle(modelled.h_vdd[band] / measured.h_vdd[band], deg=True)
    assert np.abs(decibels).max() < 1.0
    assert np.abs(degrees).max() < 10.0
