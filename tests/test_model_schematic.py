import warnings

import pytest

from laddroopsizer import pending
from laddroopsizer.block import starting_design
from laddroopsizer.model import compare

QUANTITIES = ("resonance", "z11_magnitude", "z11_phase", "h_vref_magnitude", "h_vref_low_frequency")


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    ldo = starting_design()
    return {name: compare.run_corner(ldo, name, folder) for name in compare.CORNERS}


@pytest.mark.parametrize("corner", compare.CORNERS)
@pytest.mark.parametrize("quantity", QUANTITIES)
def test_model_item(results, corner, quantity):
    point, items = results[corner]
    item = next(item for item in items if item.key == compare.key(corner, quantity))
    print("\n".join(compare.item_lines(item)))
    verdict = pending.judge(item.key, item.passed, item.figure, pending.read())
    if verdict == "listed miss":
        warnings.warn(f"{item.key} misses, listed in signoff/pending: {item.figure}")


def test_passive_corners_move_the_schematic(results):
    tt, cold, hot = (results[name][0].passives for name in ("tt", "ss_cold", "ff_hot"))
    assert cold["RF1"] > tt["RF1"] > hot["RF1"]
    assert cold["CC"] > tt["CC"] > hot["CC"]
    assert cold["C_VRM"] > tt["C_VRM"] > hot["C_VRM"]
