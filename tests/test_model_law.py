import math

import pytest

from laddroopsizer.model.law import MosfetLaw
from laddroopsizer.model.responses import ModelError


def test_law_passes_through_its_bias():
    law = MosfetLaw.at_bias(current=2e-3, vgs=1.5, vds=2.5, gm=4e-3, lam=50e-6)
    assert law.current(1.5, 2.5) == pytest.approx(2e-3)
    assert law.gm_large == pytest.approx(2e-3 / 1.5)
    assert law.id0 == pytest.approx((2e-3 / 1.5 - 4e-3) * 1.5 - 50e-6 * 2.5)


def test_law_is_linear_around_the_bias():
    law = MosfetLaw.at_bias(current=2e-3, vgs=1.5, vds=2.5, gm=4e-3, lam=50e-6)
    assert law.current(1.6, 2.4) - law.current(1.5, 2.5) == pytest.approx(4e-3 * 0.1 - 50e-6 * 0.1)


def test_pmos_law_keeps_negative_signs():
    # source-to-drain current rises as V_GS falls
    law = MosfetLaw.at_bias(current=1e-3, vgs=-1.2, vds=-1.0, gm=-4.2e-3, lam=-40e-6)
    assert law.current(-1.3, -1.0) > law.current(-1.2, -1.0)


def test_zero_vgs_fails():
    with pytest.raises(ModelError, match="nonzero V_GS"):
        MosfetLaw.at_bias(current=1e-3, vgs=0, vds=1.0, gm=1e-3, lam=1e-6)


@pytest.mark.parametrize("value", [math.nan, "1m", None, True])
def test_garbled_law_fails(value):
    with pytest.raises(ModelError, match="gm must be a finite number"):
        MosfetLaw(id0=0.0, gm_large=1e-3, gm=value, lam=1e-6)
