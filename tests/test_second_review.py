import pytest

from laddroopsizer import pending, transients
from laddroopsizer.block import starting_design

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def judge(items):
    rows = pending.read()
    for item in items:
        verdict = pending.judge(item.key, item.passed, item.figure, rows)
        print(f"{item.key}: {item.figure}: {verdict}")


@pytest.mark.parametrize("corner", CORNERS)
def test_startup_without_load_and_with_late_bias(corner, tmp_path):
    judge(transients.startup_items(starting_design(), corner, tmp_path))


@pytest.mark.parametrize("corner", CORNERS)
def test_load_returning_after_a_release(corner, tmp_path):
    judge(transients.return_items(starting_design(), corner, tmp_path))
