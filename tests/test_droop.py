import pytest

from laddroopsizer.block import starting_design
from laddroopsizer.model import droop
from laddroopsizer.model.droop import DroopError
from laddroopsizer.model.operating import DevicePoint, OperatingPoint

WINDOW = (0.88, 1.15)  # estimate over transient


def point(load, vsg, cgs):
    mp = DevicePoint(id=load, vgs=-vsg, vds=-1.2, gm=0.05, gds=1e-3, cgs=cgs, cgd=1e-12, cgb=0.5e-12)
    return OperatingPoint("tt", load, devices={"MP": mp}, passives={"CC": 30e-12})


def test_estimate_from_two_points():
    guess = droop.estimate(point(0.5e-3, 0.92, 2e-12), point(5e-3, 1.07, 4e-12))
    assert guess.dvsg == pytest.approx(0.15)
    assert guess.k == pytest.approx(31 / 34.5)
    assert guess.droop == pytest.approx(0.15 * 34.5 / 31)


def test_swing_the_wrong_way_fails():
    with pytest.raises(DroopError, match="not positive"):
        droop.estimate(point(5e-3, 1.07, 2e-12), point(0.5e-3, 0.92, 2e-12))


@pytest.fixture(scope="module")
def step(tmp_path_factory):
    return droop.run(starting_design(), "tt", tmp_path_factory.mktemp("droop"))


def test_estimate_follows_the_transient(step):
    guess, measured = step
    print("\n".join(droop.lines("tt", guess, measured)))
    low, high = WINDOW
    assert low < guess.droop / measured.droop < high

    # a factor of 2 either way, k multiplied in, or k's terms swapped, all fall outside
    for wrong in (2 * guess.droop, guess.droop / 2, guess.dvsg * guess.k, guess.dvsg / (1 - guess.k)):
        assert not low < wrong / measured.droop < high
