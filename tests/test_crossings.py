import csv
import subprocess
from pathlib import Path

import pytest

from laddroopsizer import benches, crossings, pending, spec
from laddroopsizer.designs import default

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def specification():
    return spec.read()


# NAMES

def test_a_crossing_name_gives_its_corner():
    corner = crossings.corner("ff_hot_high", 2.4)
    assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) == ("ff", 2.4, 125.0, "high", "high")
    corner = crossings.corner("sf_cold_low", 3.6)
    assert (corner.process, corner.temp, corner.res, corner.cap) == ("sf", -40.0, "low", "low")


@pytest.mark.parametrize("name, vdd, message", [
    ("ff_hot", 2.4, "PROCESS_TEMPERATURE_PASSIVES"),
    ("ff_hot_high_x", 2.4, "PROCESS_TEMPERATURE_PASSIVES"),
    ("nokit_hot_high", 2.4, "the process is one of"),
    ("ff_warm_high", 2.4, "the temperature is one of"),
    ("ff_hot_typical", 2.4, "the passives are one of"),
    ("ff_hot_high", 3.0, "VIN is one of"),
    ("", 2.4, "PROCESS_TEMPERATURE_PASSIVES"),
])
def test_a_garbled_crossing_fails(name, vdd, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.corner(name, vdd)


def test_the_grid_holds_every_crossing_once():
    grid = crossings.grid()
    assert len(grid) == len(set(grid)) == 5 * 2 * 3
    assert {"ss_cold_high", "ss_hot_nom", "ff_hot_low", "ff_hot_high", "ss_hot_low"} <= set(grid)


# PLAN

def test_rows_that_share_a_run_read_it_once(specification):
    runs = crossings.plan(specification, ["ss_hot_nom"], (3.6,), ["B4_droop", "R1_release_peak", "R2_return_droop"])
    droop = [run for run in runs if run.parameters == (("delay", "10u"),)]
    assert len(droop) == 1
    assert {row.name for row in runs[droop[0]]} == {"B4_droop", "R1_release_peak", "R2_return_droop"}
    assert len(runs) == 6  # R2's six delays, the default one shared


def test_a_row_without_a_bench_or_with_samples_is_left_out(specification):
    names = {row.name for row in crossings.rows(specification)}
    assert "B5_psrr_10k" in names
    assert not names & {"B6_area", "B1_mc_vout_min", "B1_mc_vout_max", "N1_precharge", "N1_precharge_mc"}


def test_an_unknown_row_fails(specification):
    with pytest.raises(crossings.CrossingError, match="no row B9_nothing"):
        crossings.plan(specification, ["ss_hot_nom"], (2.4,), ["B9_nothing"])


def test_a_garbled_crossing_in_a_plan_fails(specification):
    with pytest.raises(crossings.CrossingError):
        crossings.plan(specification, ["ss_hot"], (2.4,), ["B5_psrr_10k"])


# MARGINS AND THE WORST

def figure(specification, name, value):
    run = crossings.Run("psrr", "ss_hot_nom", 2.4, ())
    return crossings.Figure(specification.row(name), run, value)


def test_just_past_each_limit_misses(specification):
    assert figure(specification, "B5_psrr_10k", 35.0).margin == 0
    assert figure(specification, "B5_psrr_10k", 34.999).margin < 0
    assert figure(specification, "B4_droop", 200.0).margin == 0
    assert figure(specification, "B4_droop", 200.001).margin < 0
    assert figure(specification, "psrr_vout_op", 1.8541).margin < 0
    assert figure(specification, "psrr_vout_op", 1.7459).margin < 0
    assert figure(specification, "S3_noise", 14.0).margin is None


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_the_least_margin_in_either_order(specification, order):
    found = [figure(specification, "B5_psrr_10k", 36.0), figure(specification, "B5_psrr_10k", 34.5),
             figure(specification, "S3_noise", 1.0)][::order]
    assert crossings.worst(found).value == 34.5
    assert crossings.worst([figure(specification, "S3_noise", 1.0)]) is None


def test_a_missing_netlist_fails(specification, tmp_path):
    runs = crossings.plan(specification, ["ss_hot_nom"], (2.4,), ["B5_psrr_10k"])
    (run, read), = runs.items()
    with pytest.raises(crossings.CrossingError, match="missing.spice is missing"):
        crossings.measure(run, read, tmp_path, [tmp_path / "missing.spice"])


# A SECOND SIMULATION
# signoff's own run of the supply rejection bench at ss_cold, whose passives are high, against the same crossing's
# run here, so that the swap of the res and cap corners is held to the sign-off's

@pytest.fixture(scope="module")
def extracted():
    return benches.extracted_cells(default())


def test_a_crossing_runs_as_signoff_runs_its_corner(specification, extracted, tmp_path):
    command = ["signoff", "sim", "signoff/ldo18.toml", "psrr", "--corner", "ss_cold", "--at", "vdd=2.4", "-j", "1",
               "--out", str(tmp_path / "signoff")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    path = tmp_path / "signoff" / "spec" / "values.csv"
    assert path.is_file(), "signoff sim wrote no values.csv"
    values = [float(line["value"]) for line in csv.DictReader(path.open())
              if line["row"] == "B5_psrr_10k" and line["netlist"] == "layout"]
    assert len(values) == 1

    runs = crossings.plan(specification, ["ss_cold_high"], (2.4,), ["B5_psrr_10k"])
    (run, read), = runs.items()
    ours = crossings.measure(run, read, tmp_path / "ours", extracted)[0].value
    print(f"B5 at ss_cold, 2.4 V: {values[0]:.4f} dB by signoff sim, {ours:.4f} dB as the crossing ss_cold_high")
    assert ours == pytest.approx(values[0], abs=0.01)


# THE KEPT CROSSINGS ON THE EXTRACTED BLOCK

@pytest.mark.parametrize("row, crossing, vdd", crossings.KEPT, ids=[crossings.key(*kept) for kept in crossings.KEPT])
def test_kept_crossing(specification, extracted, row, crossing, vdd, tmp_path):
    runs = crossings.plan(specification, [crossing], (vdd,), [row])
    figures = []
    for run, read in runs.items():
        figures += crossings.measure(run, read, tmp_path, extracted)
    worst = crossings.worst(figures)
    key = crossings.key(row, crossing, vdd)
    limit = " to ".join(f"{bound:g}" for bound in (worst.row.minimum, worst.row.maximum) if bound is not None)
    text = f"{worst.value:.6g} {worst.row.unit} against {limit}"
    verdict = pending.judge(key, worst.margin >= 0, text, pending.read())
    print(f"{key}: {verdict}: {text}")
