import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_model_speed_runs_with_a_small_count(tmp_path):
    result = subprocess.run(
        [sys.executable, "perf/model_speed.py", "--sweeps", "3", "--ac-runs", "1", "--runs", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "mean of 3)" in result.stdout and "median of 1 runs)" in result.stdout
    for netlist in ("schematic", "extracted"):
        ratio = re.search(rf"^model_sweeps_per_ac\.{netlist} = (\d+)$", result.stdout, re.M)
        assert ratio is not None and int(ratio.group(1)) > 0, netlist


def test_model_speed_needs_the_extracted_netlist(tmp_path):
    result = subprocess.run(
        [sys.executable, "perf/model_speed.py", "--sweeps", "3", "--ac-runs", "1", "--runs", str(tmp_path),
         "--extracted", str(tmp_path / "none.spice")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 2
    assert "none.spice was not written" in result.stderr


def test_model_speed_refuses_a_zero_count(tmp_path):
    result = subprocess.run(
        [sys.executable, "perf/model_speed.py", "--sweeps", "0", "--runs", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 2
    assert "at least 1" in result.stderr
