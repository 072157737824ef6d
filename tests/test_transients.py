import pytest

from laddroopsizer import transients
from laddroopsizer.transients import TransientError

TIMES = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_waveform_reads(tmp_path):
    path = write(tmp_path, "time v(vout)\n0 1.8\n1e-6 1.9\n")
    assert transients.read_waveform(path) == ([0.0, 1e-6], [1.8, 1.9])


@pytest.mark.parametrize("text, message", [
    ("", "expected the columns time and v\\(vout\\)"),
    ("time v(gate)\n0 1.8\n1e-6 1.9\n", "expected the columns time and v\\(vout\\)"),
    ("time v(vout)\n0 1.8\n", "fewer than two time points"),
    ("time v(vout)\n0 1.8\n1e-6\n", ":3: 1 values, expected 2"),
    ("time v(vout)\n0 1.8\n1e-6 nan\n", ":3 = nan is not finite"),
    ("time v(vout)\n0 1.8\n0 1.9\n", "time does not rise"),
    ("time v(vout)\n0 1.8\n1e-6 1.9q\n", ":3 = 1.9q is not a number"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    with pytest.raises(TransientError, match=message):
        transients.read_waveform(write(tmp_path, text))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(TransientError, match="not written"):
        transients.read_waveform(tmp_path / "none.txt")


def test_peak_after_start():
    values = [2.0, 1.8, 1.9, 1.85, 1.8, 1.8]
    assert transients.peak(TIMES, values) == 2.0
    assert transients.peak(TIMES, values, start=1e-6) == 1.9


def test_peak_after_the_end_of_the_run_fails():
    with pytest.raises(TransientError, match="no point after 6e-06 s"):
        transients.peak(TIMES, [1.8] * 6, start=6e-6)


@pytest.mark.parametrize("ours, theirs", [(1.8009, 1.8), (1.8, 1.8009), (1.7991, 1.8)])
def test_waveform_and_measure_just_inside_agree(ours, theirs):
    transients.agree("peak", ours, theirs)


@pytest.mark.parametrize("ours, theirs", [(1.8011, 1.8), (1.8, 1.8011), (1.7989, 1.8)])
def test_waveform_and_measure_just_apart_fail(ours, theirs):
    with pytest.raises(TransientError, match="peak: .* V from the waveform against .* V from ngspice's measure"):
        transients.agree("peak", ours, theirs)


@pytest.mark.parametrize("value", [1.746, 1.8, 1.854])
def test_start_inside_the_window(value):
    assert transients.check_start(value) == value


@pytest.mark.parametrize("value", [1.7459, 1.8541, -28.2, 2.99])
def test_start_outside_the_window_is_the_wrong_operating_point(value):
    with pytest.raises(TransientError, match="wrong solution"):
        transients.check_start(value)


def test_settling_just_inside_and_just_outside():
    inside = [1.0, 1.0, 1.8539, 1.8, 1.8, 1.8]
    outside = [1.0, 1.0, 1.8541, 1.8, 1.8, 1.8]
    assert transients.settling_time(TIMES, inside, 1.5e-6) == 0.0
    assert transients.settling_time(TIMES, outside, 1.5e-6) == pytest.approx(0.5e-6)
    low = [1.0, 1.0, 1.7459, 1.8, 1.8, 1.8]
    assert transients.settling_time(TIMES, low, 1.5e-6) == pytest.approx(0.5e-6)


def test_never_settling_is_none():
    assert transients.settling_time(TIMES, [1.0, 1.8, 1.8, 1.8, 1.8, 1.9], 0) is None


def test_settling_after_the_run_fails():
    with pytest.raises(TransientError, match="before"):
        transients.settling_time(TIMES, [1.8] * 6, 6e-6)


def test_droop_from_the_reference():
    values = [1.8, 1.8, 2.0, 1.65, 1.7, 1.8]
    assert transients.droop(TIMES, values, 1.5e-6, 2.5e-6) == pytest.approx(0.15)
    with pytest.raises(TransientError):
        transients.droop(TIMES, values, 3e-6, 2e-6)
    with pytest.raises(TransientError):
        transients.droop(TIMES, values, 0, 1e-6)


@pytest.mark.parametrize("droops", [[(0.3, 1e-6), (0.1, 2e-6)], [(0.1, 2e-6), (0.3, 1e-6)]])
def test_worst_droop_in_both_orders(droops):
    assert transients.worst_droop(droops) == (0.3, 1e-6)


def test_no_droop_fails():
    with pytest.raises(TransientError):
        transients.worst_droop([])


def test_peak_limit():
    assert transients.peak_item("own:startup:tt:no_load_peak", 1.95).passed
    assert not transients.peak_item("own:startup:tt:no_load_peak", 1.9501).passed


def test_settle_limit():
    assert transients.settle_item("own:startup:tt:late_bias_settle", 50e-6).passed
    assert not transients.settle_item("own:startup:tt:late_bias_settle", 50.1e-6).passed
    assert not transients.settle_item("own:startup:tt:late_bias_settle", None).passed


def test_droop_limit():
    assert transients.droop_item("own:droop:tt:return_after_release", 0.2, 1e-6).passed
    assert not transients.droop_item("own:droop:tt:return_after_release", 0.2001, 1e-6).passed
