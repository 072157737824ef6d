import collections
import os
import shutil
import sys
from pathlib import Path

import gdstk

import pytest

from laddroopsizer import corners, kits
from laddroopsizer.kits import sky130
from laddroopsizer.layout import decap_cell, divider_cell, ota_cell, pass_cell

ROOT = Path(__file__).resolve().parent.parent
KIT_FILES = (
    "libs.tech/magic/sky130A.tcl",
    "libs.tech/klayout/tech/sky130A.lyp",
    "libs.tech/klayout/drc/sky130A_mr.drc",
)


@pytest.fixture
def fresh_kit():
    """Forget the cached kit before and after a test that changes PDK_ROOT."""
    sky130.kit.cache_clear()
    yield
    sky130.kit.cache_clear()


def model_files(source):
    """The combined model library and the files that its loadable process sections include."""
    paths = {path for section in sky130.section_files(source).values() for path in section}
    return [corners.LIBRARY, *sorted(str(path.relative_to(source)) for path in paths)]


@pytest.fixture
def copied_pdk(tmp_path, monkeypatch, fresh_kit):
    """A PDK_ROOT holding copies of the kit files that the kit module reads."""
    source = Path(os.environ["PDK_ROOT"]) / sky130.VARIANT
    for relative in (*KIT_FILES, *model_files(source)):
        target = tmp_path / sky130.VARIANT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / relative, target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path / sky130.VARIANT


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


def check_ports(flat, kit, metals, pins):
    """Every pin labelled once on one of METALS, over that metal and its pin shape."""
    found = {}
    for metal in metals:
        layer, texttype = kit.layer(f"{metal}_label")
        for text in flat.labels:
            if (text.layer, text.texttype) == (layer, texttype):
                assert text.text not in found, f"{text.text} is labelled twice"
                found[text.text] = (metal, text.origin)
    assert sorted(found) == sorted(pins)
    for name, (metal, point) in found.items():
        for shape in (metal, f"{metal}_pin"):
            number, datatype = kit.layer(shape)
            polygons = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
            assert gdstk.inside([point], polygons)[0], f"{name} is not on {shape}"


@pytest.fixture
def ports():
    return check_ports


# SUBCELL DRAWERS
DRAWERS = {"draw_pass": pass_cell, "draw_ota": ota_cell, "draw_divider": divider_cell, "draw_decap": decap_cell}


@pytest.fixture
def drawer_calls(monkeypatch):
    """(calls, drawn): the subcell drawers counted wherever a module of the package holds one, and the cells drawn."""
    calls = collections.Counter()
    drawn = {}
    for name, home in DRAWERS.items():
        original = getattr(home, name)

        def drawer(*arguments, name=name, original=original, **keywords):
            calls[name] += 1
            cell = original(*arguments, **keywords)
            drawn[cell.name] = cell
            return cell

        for module in list(sys.modules.values()):
            if getattr(module, "__name__", "").startswith("laddroopsizer") and getattr(module, name, None) is original:
                monkeypatch.setattr(module, name, drawer)
    return calls, drawn
