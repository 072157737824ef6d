import pytest

from laddroopsizer.model.screen import Screen
from laddroopsizer.optimise.offsets import Offsets


def screened(figures):
    return Screen("ss_hot", 2.4, figures, loops=(), step=None, release=None)


@pytest.mark.parametrize("order", [1, -1])
def test_offsets_take_the_median_miss_in_both_orders(order):
    offsets = Offsets()
    for model, bench in [(30.0, 31.0), (30.0, 27.0), (30.0, 30.5)][::order]:
        offsets.add("B5_psrr_10k", model, bench)
    assert offsets.offset("B5_psrr_10k") == pytest.approx(0.5)
    assert offsets.offset("P0_pm_no_load") == 0
    assert offsets.corrected(screened({"B5_psrr_10k": 34.6})) == {"B5_psrr_10k": pytest.approx(35.1)}


@pytest.mark.parametrize("order", [1, -1])
def test_scaled_rows_take_the_median_ratio_in_both_orders(order):
    # one large divider must not move a small one's quiescent current by its own hundreds of uA
    offsets = Offsets()
    for model, bench in [(627.0, 730.0), (40.0, 44.0), (45.0, 49.5)][::order]:
        offsets.add("B2_iq", model, bench)
    assert offsets.offset("B2_iq") == pytest.approx(1.1)
    assert offsets.offset("B4_droop") == 1.0
    corrected = offsets.corrected(screened({"B2_iq": 44.0, "B4_droop": 190.0}))
    assert corrected == {"B2_iq": pytest.approx(48.4), "B4_droop": pytest.approx(190.0)}
    offsets.add("B2_iq", 0.0, 40.0)
    assert len(offsets.seen["B2_iq"]) == 3
