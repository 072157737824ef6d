import stat
from pathlib import Path

import pytest

from laddroopsizer import spice, tools
from laddroopsizer.errors import ToolError
from laddroopsizer.spice import SpiceError

CASES = Path(__file__).parent / "cases"
NAMES = ["op_mp_1_gm", "op_v_vout", "op_i_divider"]
TABLE = """ frequency       v(vout)         v(vout)
 1.00000000e+00  9.70682559e-02  2.81078789e-04
 1.05925373e+00  9.70682564e-02  2.97733754e-04
 1.12201845e+00  9.70682570e-02  3.15375588e-04
"""
COLUMNS = ("frequency", "v(vout)", "v(vout)")


def sample():
    return (CASES / "ngspice_op.txt").read_text()


# NAMED VALUES

def test_sample_log_parses():
    values = spice.parse(sample(), NAMES)
    assert values == {"op_mp_1_gm": 1.476391e-02, "op_v_vout": 1.800044, "op_i_divider": 3.202825e-05}


def test_missing_name_fails():
    with pytest.raises(SpiceError, match="lacks op_v_vin"):
        spice.parse(sample(), NAMES + ["op_v_vin"])


def test_cut_off_log_fails():
    text = sample()
    cut = text[: text.index("op_v_vout")]
    with pytest.raises(SpiceError, match="lacks"):
        spice.parse(cut, NAMES)


@pytest.mark.parametrize("word", ["nan", "-inf", "1.8e+0x", "-"])
def test_garbled_number_fails(word):
    text = sample().replace("op_v_vout = 1.800044e+00", f"op_v_vout = {word}")
    with pytest.raises(SpiceError, match="op_v_vout"):
        spice.parse(text, NAMES)


@pytest.mark.parametrize("line", [
    "Error: no such vector op_v_vout",
    "Warning from checkvalid: vector op_v_vin is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1.25e-21: trouble with node vout",
    "op simulation(s) aborted",
])
def test_error_line_fails(line):
    with pytest.raises(SpiceError, match="error"):
        spice.parse(sample() + line + "\n", NAMES)


def test_repeated_name_fails():
    with pytest.raises(SpiceError, match="more than once"):
        spice.parse(sample() + "op_v_vout = 1.7\n", NAMES)


# TABLES

def write(tmp_path, text):
    path = tmp_path / "z11.txt"
    path.write_text(text)
    return path


def test_table_reads(tmp_path):
    frequency, real, imaginary = spice.read_table(write(tmp_path, TABLE), COLUMNS, 3)
    assert frequency[1] == pytest.approx(1.05925373)
    assert imaginary[2] == pytest.approx(3.15375588e-04)


def test_cut_off_table_fails(tmp_path):
    with pytest.raises(SpiceError, match="2 rows, expected 3"):
        spice.read_table(write(tmp_path, "\n".join(TABLE.splitlines()[:3])), COLUMNS, 3)


def test_short_row_fails(tmp_path):
    with pytest.raises(SpiceError, match="2 values"):
        spice.read_table(write(tmp_path, TABLE.replace("  2.97733754e-04", "")), COLUMNS, 3)


def test_nan_in_table_fails(tmp_path):
    with pytest.raises(SpiceError, match="not finite"):
        spice.read_table(write(tmp_path, TABLE.replace("2.97733754e-04", "nan")), COLUMNS, 3)


def test_wrong_columns_fail(tmp_path):
    with pytest.raises(SpiceError, match="columns"):
        spice.read_table(write(tmp_path, TABLE.replace("frequency", "time")), COLUMNS, 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SpiceError, match="not written"):
        spice.read_table(tmp_path / "z11.txt", COLUMNS, 3)


def test_sweep_points():
    assert spice.sweep_points(1, 1e9, 40) == 361
    assert spice.sweep_points(1e3, 1e4, 10) == 11


# RUNS
# A stand-in script takes the place of ngspice, so these tests run no simulation.

def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tools.shutil, "which", lambda name: None)
    with pytest.raises(ToolError, match="ngspice not found"):
        spice.run("title\n.end\n", tmp_path / "run")


def test_run_writes_its_folder(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "vout = 1.8"')
    log = spice.run("title\n.end\n", tmp_path / "run")
    assert spice.parse(log, ["vout"]) == {"vout": 1.8}
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
    assert (tmp_path / "run" / "deck.sp").read_text() == "title\n.end\n"


def test_non_zero_exit_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "vout = 1.8"; exit 1')
    with pytest.raises(SpiceError, match="exited with 1"):
        spice.run("title\n.end\n", tmp_path / "run")


def test_error_line_in_a_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "Error: unknown subckt: xdut"')
    with pytest.raises(SpiceError, match="unknown subckt"):
        spice.run("title\n.end\n", tmp_path / "run")


def test_endless_run_is_stopped(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'while true; do echo "Note: still going"; done')
    with pytest.raises(SpiceError, match="more than 50 lines"):
        spice.run("title\n.end\n", tmp_path / "run", spice.Limits(log_lines=50))


def test_a_meas_line_reads_without_its_time():
    assert spice.parse("vout_peak           =  2.171465e+00 at=  4.695000e-05", ["vout_peak"]) == {
        "vout_peak": pytest.approx(2.171465)}
    assert spice.parse("droop_mv = 199.852", ["droop_mv"]) == {"droop_mv": pytest.approx(199.852)}
    with pytest.raises(spice.SpiceError, match="vout_peak = 2.1x is not a number"):
        spice.parse("vout_peak = 2.1x at= 4.7e-05", ["vout_peak"])
    with pytest.raises(spice.SpiceError, match="the log lacks vout_peak"):
        spice.parse("vout_peak = 2.17 at= 4.7e-05 more", ["vout_peak"])
