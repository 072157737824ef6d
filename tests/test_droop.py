import subprocess
from pathlib import Path

import pytest

from laddroopsizer.designs import default
from laddroopsizer.model import droop
from laddroopsizer.model.droop import DroopError
from laddroopsizer.model.operating import DevicePoint, OperatingPoint

ROOT = Path(__file__).resolve().parent.parent
WINDOW = (0.88, 1.15)  # estimate over transient
HEADER = "row,where,value,unit,netlist\n"


def point(load, vsg, cgs):
    mp = DevicePoint(id=load, vgs=-vsg, vds=-1.2, gm=0.05, gds=1e-3, cgs=cgs, cgd=1e-12, cgb=0.5e-12)
    return OperatingPoint("tt", load, devices={"MP": mp}, passives={"CC": 30e-12})


def test_estimate_from_two_points():
    guess = droop.estimate(point(0.5e-3, 0.92, 2e-12), point(5e-3, 1.07, 4e-12))
    assert guess.dvsg == pytest.approx(0.15)
    assert guess.k == pytest.approx(31 / 34.5)
    assert guess.droop == pytest.approx(0.15 * 34.5 / 31)


def test_swing_the_wrong_way_fails():
    with pytest.raises(DroopError, match="not positive"):
        droop.estimate(point(5e-3, 1.07, 2e-12), point(0.5e-3, 0.92, 2e-12))


def in_window(guess, measured):
    low, high = WINDOW
    return low < guess / measured < high


def check_estimate(guess, measured):
    assert in_window(guess.droop, measured)

    # a factor of 2 either way, k multiplied in, or k's terms swapped, all fall outside
    for wrong in (2 * guess.droop, guess.droop / 2, guess.dvsg * guess.k, guess.dvsg / (1 - guess.k)):
        assert not in_window(wrong, measured)


@pytest.fixture(scope="module")
def step(tmp_path_factory):
    return droop.run(default(), "tt", tmp_path_factory.mktemp("droop"))


def test_estimate_follows_the_transient(step):
    guess, measured = step
    print("\n".join(droop.lines("tt", guess, measured)))
    check_estimate(guess, measured.droop)


# BENCH ON THE EXTRACTED BLOCK

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """B4's droop from one run of the droop bench on the extracted block at tt and 3.0 V, the estimate's supply."""
    folder = tmp_path_factory.mktemp("droop_bench")
    command = ["signoff", "sim", "signoff/ldo18.toml", "droop", "--corner", "tt", "--at", "vdd=3.0", "--at", "delay=10u",
               "-j", "1", "--out", str(folder)]
    # signoff sim exits with 1 whenever a row misses (R1 and R2 do), so the figure is judged from values.csv
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return droop.bench_droop(folder / "spec" / "values.csv")


def test_estimate_follows_the_extracted_bench(step, extracted):
    guess, measured = step
    print(f"droop at tt, 3.0 V: estimate {guess.droop * 1e3:.1f} mV, schematic transient {measured.droop * 1e3:.1f} mV, "
          f"droop bench on the extracted block {extracted * 1e3:.1f} mV")
    check_estimate(guess, extracted)


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_bench_droop_reads_the_layout_row(tmp_path):
    text = HEADER + "B4_droop,tt vdd=3,150.0,mV,schematic\nB4_droop,tt vdd=3,161.2,mV,layout\nR1_release_peak,tt vdd=3,2.09,V,layout\n"
    assert droop.bench_droop(write(tmp_path, text)) == pytest.approx(0.1612)


@pytest.mark.parametrize("text, message", [
    ("", "expected the columns row, where, value, unit, netlist"),
    ("row,where,value,unit\nB4_droop,tt,161.2,mV\n", "expected the columns"),
    (HEADER + "R1_release_peak,tt vdd=3,2.09,V,layout\n", "0 B4_droop figures on the layout, expected one"),
    (HEADER + "B4_droop,tt vdd=3,161.2,mV,schematic\n", "0 B4_droop figures on the layout"),
    (HEADER + "B4_droop,tt vdd=2.4,162.5,mV,layout\nB4_droop,tt vdd=3.6,160.8,mV,layout\n", "2 B4_droop figures"),
    (HEADER + "B4_droop,tt vdd=3,0.1612,V,layout\n", "is in 'V', expected mV"),
    (HEADER + "B4_droop,tt vdd=3,,mV,layout\n", "'' is not a number"),
    (HEADER + "B4_droop,tt vdd=3,161.2q,mV,layout\n", "'161.2q' is not a number"),
    (HEADER + "B4_droop,tt vdd=3,nan,mV,layout\n", "nan is not a positive droop"),
    (HEADER + "B4_droop,tt vdd=3,-3.1,mV,layout\n", "-3.1 is not a positive droop"),
])
def test_garbled_bench_values_fail(tmp_path, text, message):
    with pytest.raises(DroopError, match=message):
        droop.bench_droop(write(tmp_path, text))


def test_missing_bench_values_fail(tmp_path):
    with pytest.raises(DroopError, match="was not written"):
        droop.bench_droop(tmp_path / "values.csv")
