import warnings
from pathlib import Path

import pytest

from laddroopsizer import designs, pending
from laddroopsizer.model import compare

KNOWN_POINT = Path(__file__).resolve().parents[1] / "designs" / "known_point.toml"
DESIGN = "known_point"
QUANTITIES = (
    "resonance", "z11_magnitude", "z11_phase", "h_vref_magnitude", "h_vref_low_frequency", "h_vdd_magnitude",
)
CFF_UNIT = (1.4e-12, 2.4e-12)  # F, a 30 x 30 um unit at any corner, about 2 fF/um2


@pytest.fixture(scope="module")
def ldo():
    return designs.read(KNOWN_POINT)


@pytest.fixture(scope="module")
def results(ldo, tmp_path_factory):
    folder = tmp_path_factory.mktemp("known_point")
    return {
        (name, load): compare.run_corner(ldo, name, folder, load, DESIGN)
        for name in compare.CORNERS for load in compare.LOADS
    }


@pytest.mark.parametrize("load", compare.LOADS, ids=compare.load_label)
@pytest.mark.parametrize("corner", compare.CORNERS)
@pytest.mark.parametrize("quantity", QUANTITIES)
def test_model_item(results, corner, load, quantity):
    point, items = results[corner, load]
    item = next(item for item in items if item.key == compare.key(corner, quantity, load=load, design=DESIGN))
    print("\n".join(compare.item_lines(item)))
    verdict = pending.judge(item.key, item.passed, item.figure, pending.read())
    if verdict == "listed miss":
        warnings.warn(f"{item.key} misses, listed in signoff/pending: {item.figure}")


def test_cff_is_read_from_the_schematic(ldo, results):
    tt, cold, hot = (results[name, compare.LOAD][0].passives["CFF"] for name in ("tt", "ss_cold", "ff_hot"))
    low, high = CFF_UNIT
    assert low * ldo.cff.units < hot < tt < cold < high * ldo.cff.units
