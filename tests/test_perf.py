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
    ratio = re.search(r"^model_sweeps_per_ac = (\d+)$", result.stdout, re.M)
    assert ratio is not None and int(ratio.group(1)) > 0


def test_model_speed_refuses_a_zero_count(tmp_path):
    result = subprocess.run(
        [sys.executable, "perf/model_speed.py", "--sweeps", "0", "--runs", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 2
    assert "at least 1" in result.stderr
