import cmath
import math

import numpy as np
import pytest

from laddroopsizer import loop
from laddroopsizer.loop import LoopError

HEADER = " frequency         loop_gain         loop_gain\n"


def polar(magnitudes_db, phases_deg):
    return np.array([10 ** (m / 20) * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes_db, phases_deg)])


def write(tmp_path, text):
    path = tmp_path / loop.TABLE
    path.write_text(text)
    return path


def table(frequencies, gains):
    return HEADER + "".join(f" {f:.10e} {g.real:.10e} {g.imag:.10e}\n" for f, g in zip(frequencies, gains))


# MARGINS

def test_two_pole_loop_matches_its_closed_form():
    frequencies = np.logspace(0, 9, 361)
    dc_gain, first, second = 1e4, 10.0, 1e6
    gains = dc_gain / ((1 + 1j * frequencies / first) * (1 + 1j * frequencies / second))
    margin, frequency, count = loop.phase_margin(frequencies, gains)

    # crossing of the exact response, found by bisection in log frequency
    low, high = 1e4, 1e7
    for _ in range(100):
        middle = math.sqrt(low * high)
        size = abs(dc_gain / ((1 + 1j * middle / first) * (1 + 1j * middle / second)))
        low, high = (middle, high) if size > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / first) + math.atan(low / second))
    assert count == 1
    assert frequency == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.2)


def test_crossing_is_interpolated_in_log_frequency():
    frequencies = np.array([1e3, 1e5, 1e7])
    gains = polar([20, -20, -60], [-90, -110, -170])
    margin, frequency, count = loop.phase_margin(frequencies, gains)
    assert (count, frequency, margin) == (1, pytest.approx(1e4), pytest.approx(80.0))


@pytest.mark.parametrize("phases, expected", [
    ([-10, -20, -150, -200], 5.0),  # the last crossing is the worst
    ([-150, -170, -40, -50], 20.0),  # the first crossing is the worst
])
def test_smallest_margin_over_every_crossing(phases, expected):
    frequencies = np.array([1e3, 1e4, 1e5, 1e6])
    gains = polar([6, -6, 6, -6], phases)
    margin, frequency, count = loop.phase_margin(frequencies, gains)
    assert count == 3
    assert margin == pytest.approx(expected)


def test_phase_is_unwrapped_past_minus_180():
    frequencies = np.array([1e3, 1e4, 1e5, 1e6])
    gains = polar([40, 20, 10, -10], [-90, -170, -190, -210])
    margin, _, _ = loop.phase_margin(frequencies, gains)
    assert margin == pytest.approx(-20.0)


def test_gain_below_unity_everywhere_gives_the_failing_figure():
    frequencies = np.array([1.0, 10.0, 100.0])
    gains = polar([-0.01, -10, -20], [0, -45, -90])
    assert loop.phase_margin(frequencies, gains) == (loop.NO_CROSSING, None, 0)


def test_gain_just_below_unity_at_the_end_of_the_sweep_is_judged():
    frequencies = np.array([1.0, 10.0, 100.0])
    gains = polar([20, 10, -0.001], [0, -45, -90])
    margin, frequency, count = loop.phase_margin(frequencies, gains)
    assert count == 1
    assert frequency == pytest.approx(100.0, rel=1e-3)


def test_gain_just_above_unity_at_the_end_of_the_sweep_fails():
    frequencies = np.array([1.0, 10.0, 100.0])
    gains = polar([20, 10, 0.001], [0, -45, -90])
    with pytest.raises(LoopError, match="still 1 at 100 Hz, the end of the sweep"):
        loop.phase_margin(frequencies, gains)


def test_zero_gain_fails():
    with pytest.raises(LoopError, match="zero"):
        loop.crossings(np.array([1.0, 10.0]), np.array([1 + 0j, 0j]))


# TABLE

def test_table_reads(tmp_path):
    path = write(tmp_path, HEADER + " 1 2 -3\n 10 0.5 0\n")
    frequencies, gains = loop.read_loop_gain(path)
    assert list(frequencies) == [1.0, 10.0]
    assert list(gains) == [2 - 3j, 0.5]


@pytest.mark.parametrize("text, message", [
    ("", "expected the columns frequency loop_gain loop_gain"),
    (" frequency v(vout) v(vout)\n 1 2 3\n 10 2 3\n", "expected the columns"),
    (HEADER + " 1 2 3\n", "fewer than two frequencies"),
    (HEADER + " 1 2 3\n 10 2\n", ":3: 2 values, expected 3"),
    (HEADER + " 1 2 3\n 10 nan 3\n", ":3 = nan is not finite"),
    (HEADER + " 1 2 3\n 10 2 3q\n", ":3 = 3q is not a number"),
    (HEADER + " 10 2 3\n 10 2 3\n", "frequency does not rise"),
    (HEADER + " 0 2 3\n 10 2 3\n", "starts at 0 Hz"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(LoopError, match=message):
        loop.read_loop_gain(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(LoopError, match="not written"):
        loop.read_loop_gain(tmp_path / loop.TABLE)


# POST

def test_post_prints_the_margin(tmp_path, capsys):
    frequencies = np.array([1e3, 1e5, 1e7])
    write(tmp_path, table(frequencies, polar([20, -20, -60], [-90, -110, -170])))
    assert loop.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["crossings = 1", "crossing_hz = 10000", "pm_deg = 80.000"]


def test_post_reads_the_run_folder_from_signoff(tmp_path, capsys, monkeypatch):
    frequencies = np.array([1.0, 10.0])
    write(tmp_path, table(frequencies, polar([-3, -10], [0, -10])))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "crossings = 0", "the loop gain never reaches unity", f"pm_deg = {loop.NO_CROSSING:.3f}",
    ]


def test_post_without_a_table_exits_with_an_error(tmp_path, capsys):
    assert loop.main([str(tmp_path)]) == 1
    assert "not written" in capsys.readouterr().err


def test_post_without_a_folder_exits_with_an_error(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
