import sys

import pytest

from laddroopsizer import cli, tools
from laddroopsizer.errors import ToolError


def test_netlists_are_written(tmp_path):
    assert cli.main(["netlists", "--views", str(tmp_path)]) == 0
    assert (tmp_path / "ldo18_ota.spice").is_file()


def test_unknown_kit_writes_nothing(tmp_path, capsys):
    assert cli.main(["--kit", "nokit", "netlists", "--views", str(tmp_path / "views")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "views").exists()


def test_missing_pdk_root_writes_nothing(tmp_path, monkeypatch, fresh_kit, capsys):
    monkeypatch.delenv("PDK_ROOT")
    assert cli.main(["netlists", "--views", str(tmp_path / "views")]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not (tmp_path / "views").exists()


def test_missing_gdstk_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "gdstk", None)
    assert cli.main(["layouts", "--gds", str(tmp_path / "gds"), "--views", str(tmp_path / "views")]) == 2
    assert "gdstk is missing" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("program", tools.PROGRAMS)
def test_missing_program_is_named(program, monkeypatch):
    real = tools.shutil.which
    monkeypatch.setattr(tools.shutil, "which", lambda name: None if name == program else real(name))
    with pytest.raises(ToolError, match=program):
        tools.require_programs()


def test_tools_command_fails_on_a_missing_program(monkeypatch, capsys):
    monkeypatch.setattr(tools.shutil, "which", lambda name: None)
    assert cli.main(["tools"]) == 2
    assert "magic, netgen, klayout, ngspice" in capsys.readouterr().err
