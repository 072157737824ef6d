import re
from pathlib import Path

import pytest

from laddroopsizer import corners
from laddroopsizer.corners import CornerError
from laddroopsizer.spec import SpecError

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.0
temp = 27
"""


def included(header):
    return [Path(path) for path in re.findall(r'^\.include "(.*)"$', header, re.M)]


def parameter(header, name):
    """The value of a kit parameter at corner_factor 1, from the files that a header loads."""
    for path in included(header):
        match = re.search(rf"^\.param {name} = \{{([-+.\de]+)\+corner_factor\*([-+.\de]+)\}}", path.read_text(), re.M)
        if match:
            return float(match.group(1)) + float(match.group(2))
    raise AssertionError(f"no file of the header sets {name}")


def test_project_corners():
    found = corners.read()
    assert set(found) == {"tt", "ss_cold", "ss_hot", "ff_hot"}
    assert (found["ss_cold"].process, found["ss_cold"].res, found["ss_cold"].cap) == ("ss", "high", "high")
    assert (found["ss_hot"].res, found["ff_hot"].cap) == ("nom", "low")


def test_unknown_corner_fails():
    with pytest.raises(CornerError, match="unknown corner 'xx_cold'"):
        corners.corner("xx_cold")


def test_header_follows_the_process_section():
    header = corners.library_header(corners.corner("ss_hot"))
    names = [path.name for path in included(header)]
    assert "parameters_fet_ss.spice" in names and "parameters_res_nom.spice" in names
    assert "res_typical__cap_typical.spice" in names
    assert header.rstrip().endswith(".temp 125")
    assert all(path.is_file() for path in included(header))


def test_passive_corner_moves_the_resistor_and_the_cap():
    typical = corners.library_header(corners.corner("tt"))
    high = corners.library_header(corners.corner("ss_cold"))
    low = corners.library_header(corners.corner("ff_hot"))
    sheet = "sw_sky130_fd_pr__res_xhigh_po_rs"
    assert parameter(high, sheet) > 1.1 * parameter(typical, sheet) > 1.2 * parameter(low, sheet)
    area = "sw_cap_mim_ca"
    assert parameter(high, area) > 1.05 * parameter(typical, area) > 1.1 * parameter(low, area)
    assert "res_high__cap_high.spice" in high and "res_low__cap_low.spice" in low


def test_unknown_process_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace('process = "tt"', 'process = "xx"'))
    with pytest.raises(CornerError, match="no section 'xx'"):
        corners.library_header(corners.corner("tt", path))


def test_unknown_passive_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS + 'res = "medium"\n')
    with pytest.raises(SpecError, match="limits.toml: corner tt: res must be one of"):
        corners.read(path)


def test_corner_without_supply_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace("vdd = 3.0\n", ""))
    with pytest.raises(SpecError, match="a corner lacks vdd"):
        corners.read(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace("[[corner]]", "[[corner"))
    with pytest.raises(SpecError, match="is not TOML"):
        corners.read(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SpecError, match="limits.toml is missing"):
        corners.read(tmp_path / "limits.toml")


def test_limits_without_a_corner_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(CornerError, match="names no corner"):
        corners.read(path)


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(CornerError, match="model library"):
        corners.library_header(corners.corner("tt"), root=tmp_path)


def test_section_without_passive_files_fails(tmp_path):
    library = tmp_path / corners.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.param corner_factor=1\n.endl tt\n")
    with pytest.raises(corners.OwnPassives, match="does not load"):
        corners.library_header(corners.corner("tt"), root=tmp_path)
