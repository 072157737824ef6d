import pytest

from laddroopsizer.devices import MimCap, Mosfet, Resistor
from laddroopsizer.errors import DeviceError, KitError

HV_N = "nfet_g5v0d10v5"


def test_mosfet_at_the_minimum():
    device = Mosfet(HV_N, w=0.42, l=0.5)
    assert device.model == "sky130_fd_pr__nfet_g5v0d10v5"


@pytest.mark.parametrize("w, l", [(0.415, 0.5), (0.42, 0.495)])
def test_mosfet_just_below_the_minimum_fails(w, l):
    with pytest.raises(DeviceError, match="below the kit's minimum"):
        Mosfet(HV_N, w=w, l=l)


def test_minimum_is_per_finger():
    Mosfet(HV_N, w=0.84, l=0.5, nf=2)
    with pytest.raises(DeviceError, match="W per finger"):
        Mosfet(HV_N, w=0.83, l=0.5, nf=2)


def test_thin_oxide_minimum_differs():
    Mosfet("nfet_01v8", w=0.42, l=0.15)
    with pytest.raises(DeviceError):
        Mosfet(HV_N, w=0.42, l=0.15)


def test_finger_width_off_the_grid_fails():
    with pytest.raises(DeviceError, match="off the"):
        Mosfet(HV_N, w=10, l=2, nf=3)
    with pytest.raises(DeviceError, match="off the"):
        Mosfet(HV_N, w=1.002, l=0.5)


@pytest.mark.parametrize("kind", ["res_xhigh_po", "nfet_9v9"])
def test_wrong_mosfet_type_fails(kind):
    with pytest.raises(DeviceError):
        Mosfet(kind, w=1, l=1)


@pytest.mark.parametrize("field", ["nf", "mult"])
@pytest.mark.parametrize("value", [0, 1.5, True])
def test_bad_counts_fail(field, value):
    with pytest.raises(DeviceError, match="whole number"):
        Mosfet(HV_N, w=1, l=1, **{field: value})


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Mosfet(HV_N, w=1, l=1, kit="nokit")


def test_resistor_limits():
    Resistor("res_xhigh_po", w=0.35, l=0.5)
    with pytest.raises(DeviceError, match="below"):
        Resistor("res_xhigh_po", w=0.35, l=0.495)
    with pytest.raises(DeviceError, match="not one of the kit's widths"):
        Resistor("res_xhigh_po", w=0.355, l=1)
    with pytest.raises(DeviceError):
        Resistor("cap_mim_m3_1", w=2, l=2)


@pytest.mark.parametrize("w", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_every_xhigh_po_width_is_accepted(w):
    assert Resistor("res_xhigh_po", w=w, l=0.5, units=2).w == w


@pytest.mark.parametrize("w", [0.345, 0.355, 0.5, 1.0, 2.0, 5.725, 5.735, 0.35001])
def test_other_xhigh_po_widths_fail(w):
    with pytest.raises(DeviceError, match=rf"W = {w} um is not one of the kit's widths 0.35, 0.69, 1.41, 2.85, 5.73 um"):
        Resistor("res_xhigh_po", w=w, l=1)


def test_xhigh_po_width_that_is_not_a_number_fails():
    with pytest.raises(DeviceError, match="must be a number of um"):
        Resistor("res_xhigh_po", w="0.69", l=1)


def test_mim_limits():
    MimCap(w=2, l=30)
    with pytest.raises(DeviceError, match="below"):
        MimCap(w=1.995, l=30)
    with pytest.raises(DeviceError, match="above"):
        MimCap(w=30.005, l=30)
    with pytest.raises(DeviceError, match="whole number"):
        MimCap(w=30, l=30, units=0)
    with pytest.raises(KitError):
        MimCap(w=30, l=30, kit="nokit")


def test_devices_are_frozen():
    device = Mosfet(HV_N, w=1, l=1)
    with pytest.raises(AttributeError):
        device.w = 2
