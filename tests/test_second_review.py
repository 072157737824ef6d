import pytest

from laddroopsizer import pending, transients
from laddroopsizer.block import starting_design

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SUPPLIES = (2.4, 3.6)


def judge(items):
    rows = pending.read()
    for item in items:
        verdict = pending.judge(item.key, item.passed, item.figure, rows)
        print(f"{item.key}: {item.figure}: {verdict}")


@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("corner", CORNERS)
def test_startup_without_load_and_with_late_bias(corner, vdd, tmp_path):
    judge(transients.startup_items(starting_design(), corner, vdd, tmp_path))


@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("corner", CORNERS)
def test_load_returning_after_a_release(corner, vdd, tmp_path):
    judge(transients.return_items(starting_design(), corner, vdd, tmp_path))
