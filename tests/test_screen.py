import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from laddroopsizer import cli, spice
from laddroopsizer.block import starting_design
from laddroopsizer.corners import CornerError
from laddroopsizer.model import ngspice, screen
from laddroopsizer.model.droop import Estimate
from laddroopsizer.model.screen import Loop, Screen, ScreenError
from laddroopsizer.spice import SpiceError

# doc/benches.rst: the loop bench on the schematic at tt and 2.4 V, the droop bench on the
# schematic at tt and 2.4 V, and B5 at its worst, ss_hot and 2.4 V on the extracted block
BENCH_LOOP = {50e-6: (63.9e3, 87.28), 5e-3: (64.5e3, 89.83)}  # Hz, deg
BENCH_DROOP = 161.2e-3  # V
BENCH_PSRR = 13.86  # dB

# a factor of 2 in frequency, droop or |H_VDD| (6 dB) falls outside every window
RATIO = math.sqrt(2)
DECIBELS = 3.0
DEGREES = 10.0  # half of a margin near 90 deg is far outside

FREQUENCIES = np.logspace(0, 9, 361)


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    folder = tmp_path_factory.mktemp("screen")
    runs = []
    run = spice.run

    def counted(deck, where, *args, **kwargs):
        runs.append(where)
        return run(deck, where, *args, **kwargs)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "run", counted)
        at_tt = screen.screen(starting_design(), "tt", folder, vdd=2.4)
        at_ss_hot = screen.screen(starting_design(), "ss_hot", folder)
    return {"tt": at_tt, "ss_hot": at_ss_hot, "runs": runs}


# STARTING DESIGN AGAINST THE BENCHES

def test_one_ngspice_run_per_call(found):
    assert len(found["runs"]) == 2
    print("\n".join(screen.lines(found["tt"]) + screen.lines(found["ss_hot"])))


@pytest.mark.parametrize("load", screen.LOOP_LOADS)
def test_loop_against_the_bench(found, load):
    crossing, margin = BENCH_LOOP[load]
    item = next(item for item in found["tt"].loops if item.load == load)
    assert item.crossings == 1
    assert 1 / RATIO < item.crossing / crossing < RATIO
    assert abs(item.phase_margin - margin) < DEGREES
    assert item.gain > 1e3 and item.dominant_pole < item.crossing / 1e3


def test_droop_against_the_bench(found):
    assert found["tt"].vdd == 2.4
    assert 1 / RATIO < found["tt"].droop.droop / BENCH_DROOP < RATIO


def test_psrr_against_the_bench(found):
    assert (found["ss_hot"].corner, found["ss_hot"].vdd) == ("ss_hot", 2.4)
    assert abs(found["ss_hot"].psrr - BENCH_PSRR) < DECIBELS


# DOMINANT POLE

def one_pole(gain, pole, frequencies=FREQUENCIES):
    return gain / (1 + 1j * np.asarray(frequencies) / pole)


def test_dominant_pole_of_one_pole():
    assert screen.dominant_pole(FREQUENCIES, one_pole(1e4, 100.0)) == pytest.approx(100.0, rel=0.01)


@pytest.mark.parametrize("fall, found", [(3.02, True), (3.00, False)])
def test_dominant_pole_just_past_the_end(fall, found):
    # a gain that falls by FALL dB from the first point to the last, in a straight line
    gains = 10 ** (-fall / 20 * np.linspace(0, 1, len(FREQUENCIES)))
    if found:
        assert screen.dominant_pole(FREQUENCIES, gains) > 9e8
    else:
        with pytest.raises(ScreenError, match="does not fall 3 dB by 1e\\+09 Hz"):
            screen.dominant_pole(FREQUENCIES, gains)


@pytest.mark.parametrize("gains, message", [
    ([], "needs two points"),
    ([5.0], "needs two points"),
    ([0.0, 1.0], "a value at the first"),
    ([1.0, float("nan")], "not finite"),
    ([float("inf"), 1.0], "not finite"),
])
def test_garbled_loop_gain_fails(gains, message):
    with pytest.raises(ScreenError, match=message):
        screen.dominant_pole(FREQUENCIES[:2], np.array(gains))


# LOOP FIGURES

def test_loop_still_above_unity_at_the_end_fails(monkeypatch):
    monkeypatch.setattr(screen, "loop_gain", lambda p, frequencies: 10 * np.ones(len(frequencies), complex))
    with pytest.raises(ScreenError, match="at 5 mA: the loop gain is still 10 at 1e\\+09 Hz"):
        screen.loop_figures(None, 5e-3, FREQUENCIES)


def test_positive_feedback_fails(monkeypatch):
    monkeypatch.setattr(screen, "loop_gain", lambda p, frequencies: -one_pole(1e3, 100.0, frequencies))
    with pytest.raises(ScreenError, match="not positive, so the loop is not negative feedback"):
        screen.loop_figures(None, 5e-3, FREQUENCIES)


def test_loop_that_never_reaches_unity_has_no_crossing(monkeypatch):
    monkeypatch.setattr(screen, "loop_gain", lambda p, frequencies: one_pole(0.5, 100.0, frequencies))
    item = screen.loop_figures(None, 5e-3, FREQUENCIES)
    assert item.crossing is None and item.crossings == 0 and item.phase_margin == -999.0


# LEAST MARGIN

@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    loops = (Loop(50e-6, 6e4, 87.0, 1, 4e3, 15.0), Loop(5e-3, 6.5e4, 89.0, 1, 6e3, 10.0))[::order]
    estimate = Estimate(dvsg=0.15, k=0.9, cc=29e-12, cgd=0.8e-12, cgs=2.6e-12, cgb=0.7e-12)
    assert Screen("tt", 3.0, loops, 16.0, estimate).least_margin.load == 50e-6


# GARBLED DESIGNS

def test_block_without_decap_fails(tmp_path):
    with pytest.raises(SpiceError, match="needs a block with its divider, CC and decap"):
        screen.screen(dataclasses.replace(starting_design(), c_vrm=None), "tt", tmp_path)


def test_no_load_fails(tmp_path):
    with pytest.raises(SpiceError, match="no load to take an operating point at"):
        ngspice.operating_points(starting_design(), None, (), tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(CornerError, match="unknown corner 'nocorner'"):
        screen.screen(starting_design(), "nocorner", tmp_path)


# COMMAND

def test_command_screens_each_corner(monkeypatch, tmp_path, capsys):
    calls = []
    loops = (Loop(50e-6, 6e4, 87.0, 1, 4e3, 15.0), Loop(5e-3, None, -999.0, 0, 0.5, 10.0))
    estimate = Estimate(dvsg=0.15, k=0.9, cc=29e-12, cgd=0.8e-12, cgs=2.6e-12, cgb=0.7e-12)

    def fake(ldo, corner, folder, root=None, vdd=None):
        calls.append((ldo.cff.units, corner, vdd))
        return Screen(corner, 2.4, loops, 16.0, estimate)

    monkeypatch.setattr(screen, "screen", fake)
    known_point = Path(__file__).resolve().parents[1] / "designs" / "known_point.toml"
    options = ["--design", str(known_point), "--corners", "tt", "ss_hot", "--vdd", "2.4", "--runs", str(tmp_path)]
    assert cli.main(["screen", *options]) == 0
    assert calls == [(5, "tt", 2.4), (5, "ss_hot", 2.4)]
    out = capsys.readouterr().out
    assert "loop at 0.05 mA: crosses unity at 60.00 kHz, phase margin 87.00 deg" in out
    assert "loop at 5 mA: never reaches unity, phase margin -999.00 deg" in out
    assert "droop 0.5 to 5 mA: dVsg 150.0 mV, k 0.9000, dVsg / k 166.7 mV" in out


def test_command_with_a_missing_design_fails(tmp_path, capsys):
    assert cli.main(["screen", "--design", str(tmp_path / "none.toml"), "--runs", str(tmp_path)]) == 2
    assert "none.toml" in capsys.readouterr().err
