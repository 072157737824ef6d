import math
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from laddroopsizer import benches, cli, corners, designs, loop, spice
from laddroopsizer.corners import CornerError
from laddroopsizer.model import ngspice, ours, screen
from laddroopsizer.model.droop import Estimate
from laddroopsizer.model.screen import Loop, Screen, ScreenError
from laddroopsizer.optimise import knobs, optimiser
from laddroopsizer.paths import CONFIG, DESIGNS, LIMITS
from laddroopsizer.spice import SpiceError

# The search's corner, where the screen is compared with the bench decks run on the same schematic
CORNER = replace(corners.corner("ss_hot"), vdd=2.4)
DELAY = "10u"  # of R2's return, as the search's droop job runs it
POINTS = {
    "default": designs.default(),
    "no_cff": replace(designs.default(), cff=None),
    "no_decap": designs.read(DESIGNS / "known_point_no_decap.toml"),
}

# a factor of 2 falls outside every window
RATIO = math.sqrt(2)  # droop, overshoot and crossing
DECIBELS = 3.0  # a factor of 2 in |H_VDD| is 6 dB
DEGREES = 5.0  # half or twice a margin of 35 to 95 deg is far outside
VOLTS = 0.5e-3  # a factor of 2 in the load regulation of 3 to 3.5 mV moves B1 by more
MICROAMPS = 0.25  # a quarter of IBIAS, so a factor of 2 in any term of B2 shows

FREQUENCIES = np.logspace(0, 9, 361)


def bench_figures(ldo, folder):
    """Row figures of the bench decks on the schematic at CORNER, the loop bench's (margin, crossing) by load and
    VOUT at 5 mA."""
    cells = benches.schematic_cells(ldo, folder / "views")

    def run(name, names, **parameters):
        where = folder / "_".join([name, *parameters.values()])
        return benches.run(name, CORNER, cells, where, names, parameters)[1]

    def loop_bench(load):
        run("loop", ["vout_op"], iload=load)
        margin, crossing, _ = loop.phase_margin(*loop.read_loop_gain(folder / f"loop_{load}" / loop.TABLE))
        return margin, crossing

    regulation = run("regulation", ["vout_min", "vout_max", "vout_5ma"])
    quiescent = run("quiescent", ["iq_ua"])
    psrr = run("psrr", ["psrr_10k_db"])
    step = run("droop", ["droop_mv", "vout_peak", "return_mv"], delay=DELAY)
    loops = {0.0: loop_bench("0"), 50e-6: loop_bench("50u"), 5e-3: loop_bench("5m")}
    figures = {
        "B1_vout_min": regulation["vout_min"],
        "B1_vout_max": regulation["vout_max"],
        "B2_iq": quiescent["iq_ua"],
        "B3_phase_margin": min(loops[50e-6][0], loops[5e-3][0]),
        "P0_pm_no_load": loops[0.0][0],
        "B4_droop": step["droop_mv"],
        "R1_release_peak": step["vout_peak"],
        "R2_return_droop": step["return_mv"],
        "B5_psrr_10k": psrr["psrr_10k_db"],
    }
    return figures, loops, regulation["vout_5ma"]


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    folder = tmp_path_factory.mktemp("screen")
    runs, decaps = {}, {}
    run, parameters = spice.run, ours.parameters

    def counted(deck, where, *args, **kwargs):
        runs[label].append(where)
        return run(deck, where, *args, **kwargs)

    def recorded(ldo, point, rf1, rf2, cc, c_vrm, *args, **kwargs):
        decaps[label].append(c_vrm)
        return parameters(ldo, point, rf1, rf2, cc, c_vrm, *args, **kwargs)

    screened = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "run", counted)
        patch.setattr(ours, "parameters", recorded)
        for label, ldo in POINTS.items():
            runs[label], decaps[label] = [], []
            screened[label] = screen.screen(ldo, "ss_hot", folder / label, vdd=2.4)
    benched = {label: bench_figures(ldo, folder / f"{label}_benches") for label, ldo in POINTS.items()}
    return {"screened": screened, "benched": benched, "runs": runs, "decaps": decaps, "folder": folder}


# POINTS AGAINST THE BENCHES

@pytest.mark.parametrize("label", POINTS)
def test_one_ngspice_run_per_call(found, label):
    assert len(found["runs"][label]) == 1
    assert set(found["screened"][label].figures) == set(screen.ROWS)
    print("\n".join(screen.lines(found["screened"][label])))


@pytest.mark.parametrize("label", POINTS)
def test_b1_and_b2_against_the_bench(found, label):
    figures, bench = found["screened"][label].figures, found["benched"][label][0]
    for row in ("B1_vout_min", "B1_vout_max"):
        assert abs(figures[row] - bench[row]) < VOLTS, row
    assert abs(figures["B2_iq"] - bench["B2_iq"]) < MICROAMPS


@pytest.mark.parametrize("label", POINTS)
def test_margins_against_the_bench(found, label):
    screened = found["screened"][label]
    bench, loops, _ = found["benched"][label]
    for row in ("B3_phase_margin", "P0_pm_no_load"):
        assert abs(screened.figures[row] - bench[row]) < DEGREES, row
    for item in screened.loops:
        margin, crossing = loops[item.load]
        assert item.crossings == 1
        assert 1 / RATIO < item.crossing / crossing < RATIO
        assert abs(item.phase_margin - margin) < DEGREES
        assert item.gain > 1e3 and item.dominant_pole < item.crossing / 1e3


@pytest.mark.parametrize("label", POINTS)
def test_droops_against_the_bench(found, label):
    figures = found["screened"][label].figures
    bench, _, loaded = found["benched"][label]
    for row in ("B4_droop", "R2_return_droop"):
        assert 1 / RATIO < figures[row] / bench[row] < RATIO, row

    # R1 as the overshoot above VOUT at 5 mA, where the release starts
    assert 1 / RATIO < (figures["R1_release_peak"] - loaded) / (bench["R1_release_peak"] - loaded) < RATIO


@pytest.mark.parametrize("label", POINTS)
def test_psrr_against_the_bench(found, label):
    assert abs(found["screened"][label].figures["B5_psrr_10k"] - found["benched"][label][0]["B5_psrr_10k"]) < DECIBELS


# CFF AND C_VRM

@pytest.mark.parametrize("row", ["B3_phase_margin", "P0_pm_no_load"])
def test_cff_moves_the_screened_margin_as_it_moves_the_benched_one(found, row):
    with_cff, without = found["screened"]["default"].figures[row], found["screened"]["no_cff"].figures[row]
    bench_shift = found["benched"]["default"][0][row] - found["benched"]["no_cff"][0][row]
    assert bench_shift > DEGREES
    assert 1 / RATIO < (with_cff - without) / bench_shift < RATIO


def test_block_without_c_vrm_is_screened_without_one(found):
    assert POINTS["no_decap"].c_vrm is None
    assert found["decaps"]["no_decap"] and set(found["decaps"]["no_decap"]) == {0.0}
    assert found["decaps"]["default"] and all(value > 0 for value in found["decaps"]["default"])
    deck = (found["folder"] / "no_decap" / "screen_ss_hot_2.4" / "deck.sp").read_text()
    assert "xcvrm" not in deck.lower() and "c_cvrm" not in deck.lower()
    assert "xcvrm" in (found["folder"] / "default" / "screen_ss_hot_2.4" / "deck.sp").read_text().lower()


# GARBLED RUNS

@pytest.mark.parametrize("change, message", [
    ((r"^op0_i_vin = .*$", ""), "the log lacks op0_i_vin"),
    ((r"^op0_i_vin = .*$", "op0_i_vin = abc"), "op0_i_vin = abc is not a number"),
    ((r"^op3_v_vout = .*$", "op3_v_vout = nan"), "op3_v_vout = nan is not finite"),
    ((r"^op3_v_vout = .*$", "op3_v_vout = 5.0"), "VOUT = 5 V is outside 1.6 to 2.0 V"),
    ((r"^(op1_m1_\d+_gm) = .*$", r"\1 = -1e-3"), "gm1 must not be negative"),
    ((r"^c_cc_1 = .*$", ""), "the log lacks c_cc_1"),
])
def test_garbled_or_missing_operating_point_value_fails(found, monkeypatch, tmp_path, change, message):
    log = (found["folder"] / "default" / "screen_ss_hot_2.4" / "run.log").read_text()
    pattern, replacement = change
    garbled, count = re.subn(pattern, replacement, log, flags=re.M)
    assert count >= 1
    monkeypatch.setattr(spice, "run", lambda deck, where, *args, **kwargs: garbled)
    with pytest.raises(ScreenError, match=message):
        screen.screen(POINTS["default"], "ss_hot", tmp_path, vdd=2.4)


def test_failed_run_fails_with_the_screens_error(monkeypatch, tmp_path):
    def failed(deck, where, *args, **kwargs):
        raise SpiceError(f"{where}: ngspice exited with 1")

    monkeypatch.setattr(spice, "run", failed)
    with pytest.raises(ScreenError, match="the operating points at ss_hot, 2.4 V: .*ngspice exited with 1"):
        screen.screen(POINTS["default"], "ss_hot", tmp_path, vdd=2.4)


def test_block_without_cc_fails(tmp_path):
    with pytest.raises(ScreenError, match="needs a block with its divider and CC"):
        screen.screen(replace(POINTS["default"], cc=None), "ss_hot", tmp_path)


def test_no_load_fails(tmp_path):
    with pytest.raises(SpiceError, match="no load to take an operating point at"):
        ngspice.operating_points(POINTS["default"], CORNER, (), tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(CornerError, match="unknown corner 'nocorner'"):
        screen.screen(POINTS["default"], "nocorner", tmp_path)


# ROWS

def test_rows_carry_the_units_of_the_specification():
    units = {}
    for path in (LIMITS, CONFIG):
        units.update({row["name"]: row.get("unit") for row in tomllib.loads(Path(path).read_text()).get("spec", [])})
    assert {row: units[row] for row in screen.ROWS} == screen.ROWS


def loops_of(margins):
    return tuple(Loop(load, 6e5, margin, 1, 3e3, 200.0) for load, margin in margins)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_over_the_loads_of_b3_in_both_orders(order):
    # the margin at 0 A is P0's and never B3's, however small
    loops = loops_of([(0.0, 30.0), (50e-6, 80.0), (5e-3, 79.9)])[::order]
    assert screen.least_margin(loops).load == 5e-3
    loops = loops_of([(0.0, 30.0), (50e-6, 79.9), (5e-3, 80.0)])[::order]
    assert screen.least_margin(loops).load == 50e-6


def test_least_margin_without_the_loads_of_b3_fails():
    with pytest.raises(ScreenError, match="no loop at the loads of B3"):
        screen.least_margin(loops_of([(0.0, 30.0)]))


# DOMINANT POLE

def one_pole(gain, pole, frequencies=FREQUENCIES):
    return gain / (1 + 1j * np.asarray(frequencies) / pole)


def test_dominant_pole_of_one_pole():
    assert screen.dominant_pole(FREQUENCIES, one_pole(1e4, 100.0)) == pytest.approx(100.0, rel=0.01)


@pytest.mark.parametrize("fall, found_pole", [(3.02, True), (3.00, False)])
def test_dominant_pole_just_past_the_end(fall, found_pole):
    # a gain that falls by FALL dB from the first point to the last, in a straight line
    gains = 10 ** (-fall / 20 * np.linspace(0, 1, len(FREQUENCIES)))
    if found_pole:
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


# SEARCH AND COMMAND

FIGURES = {
    "B1_vout_min": 1.80038, "B1_vout_max": 1.803851, "B2_iq": 45.99475, "B3_phase_margin": 80.0975,
    "P0_pm_no_load": 43.5595, "B4_droop": 204.4504, "R1_release_peak": 2.257272, "R2_return_droop": 456.8987,
    "B5_psrr_10k": 36.01523,
}
ESTIMATE = Estimate(dvsg=0.18, k=0.88, cc=37.8e-12, cgd=0.8e-12, cgs=4.6e-12, cgb=0.7e-12)


def fake_screen(corner, vdd, figures=FIGURES):
    loops = (Loop(0.0, 5.7e5, 43.56, 1, 1.6e3, 384.0), Loop(50e-6, None, -999.0, 0, 0.5, 10.0),
             Loop(5e-3, 6.7e5, 98.08, 1, 3e3, 212.8))
    return Screen(corner, vdd, dict(figures), loops, ESTIMATE, ESTIMATE)


def test_search_reads_the_screen_at_ss_hot_and_2_4_v(monkeypatch, tmp_path):
    calls = []

    def fake(ldo, corner, folder, root=None, vdd=None):
        calls.append((ldo, corner, vdd))
        return fake_screen(corner, vdd, dict(FIGURES, B5_psrr_10k=psrr))

    monkeypatch.setattr(screen, "screen", fake)
    point = knobs.of_design(POINTS["default"])
    costs = []
    for psrr in (40.0, 30.0):
        search = optimiser.ScreenedSearch(3, 1, tmp_path / str(psrr), log=lambda line: None, size=5, generations=1)
        assert search.screen(point).figures["B5_psrr_10k"] == psrr
        costs.append(search.screen_cost(point))
    assert [(corner, vdd) for _, corner, vdd in calls] == [("ss_hot", 2.4)] * 2
    assert calls[0][0] == knobs.design(point)

    # B5 missed on the screen costs one row
    assert costs[1] - costs[0] >= optimiser.MISSED


def test_command_prints_the_figures_that_the_search_reads(monkeypatch, tmp_path, capsys):
    calls = []

    def fake(ldo, corner, folder, root=None, vdd=None):
        calls.append((ldo.cff.units, corner, vdd))
        return fake_screen(corner, vdd)

    monkeypatch.setattr(screen, "screen", fake)
    known_point = DESIGNS / "known_point.toml"
    options = ["--design", str(known_point), "--corners", "tt", "ss_hot", "--vdd", "2.4", "--runs", str(tmp_path)]
    assert cli.main(["screen", *options]) == 0
    assert calls == [(5, "tt", 2.4), (5, "ss_hot", 2.4)]
    out = capsys.readouterr().out
    assert out.count("screen at ") == 2 and "screen at ss_hot, VIN 2.4 V" in out

    # every row by name with its unit, and nothing else before the detail
    block = out.split("screen at ss_hot, VIN 2.4 V\n")[1].split("  detail\n")[0].splitlines()
    printed = {}
    for line in block:
        row, value, unit = line.split()
        printed[row] = (float(value), unit)
    assert list(printed) == list(screen.ROWS)
    for row, (value, unit) in printed.items():
        assert unit == screen.ROWS[row] and value == pytest.approx(FIGURES[row], rel=5e-6)  # six digits
    assert "loop at 0.05 mA: never reaches unity, 0 crossing(s), phase margin -999.00 deg" in out
    assert "step 0.5 to 5 mA: dVsg 180.0 mV, k 0.8800, dVsg / k 204.5 mV" in out


def test_command_with_a_missing_design_fails(tmp_path, capsys):
    assert cli.main(["screen", "--design", str(tmp_path / "none.toml"), "--runs", str(tmp_path)]) == 2
    assert "none.toml" in capsys.readouterr().err


def test_command_with_a_failed_screen_fails(monkeypatch, tmp_path, capsys):
    def failed(ldo, corner, folder, root=None, vdd=None):
        raise ScreenError("the operating points at tt, 3 V: ngspice exited with 1")

    monkeypatch.setattr(screen, "screen", failed)
    assert cli.main(["screen", "--corners", "tt", "--runs", str(tmp_path)]) == 2
    assert "ngspice exited with 1" in capsys.readouterr().err
