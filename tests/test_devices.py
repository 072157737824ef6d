import re

import pytest

from laddroopsizer.devices import MimCap, Mosfet, Resistor, check_bins
from laddroopsizer.errors import DeviceError, KitError
from laddroopsizer.kits.sky130 import DeviceType

HV_N = "nfet_g5v0d10v5"


def test_mosfet_at_the_minimum():
    device = Mosfet(HV_N, w=0.42, l=0.5)
    assert device.model == "sky130_fd_pr__nfet_g5v0d10v5"


@pytest.mark.parametrize("w, l", [(0.415, 0.5), (0.42, 0.495)])
def test_mosfet_just_below_the_minimum_fails(w, l):
    with pytest.raises(DeviceError, match="below the kit's minimum"):
        Mosfet(HV_N, w=w, l=l)


def test_minimum_is_per_finger():
    Mosfet(HV_N, w=0.85, l=0.5, nf=2)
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


# MODEL BINS
THICK_OXIDE = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")


@pytest.mark.parametrize("kind", THICK_OXIDE)
@pytest.mark.parametrize("w, l, nf", [
    (1009.995, 0.5, 1),  # just inside the largest W bin
    (20199.9, 0.5, 20),
    (2000, 0.5, 20),  # W past the largest bin, W/nf inside it
    (0.42, 0.5, 1),  # smallest W bin
    (8.5, 0.5, 20),
    (1, 20.195, 1),  # just inside the largest L bin
    (1, 0.5, 1),  # smallest L bin
])
def test_sizes_inside_the_bins_pass(kind, w, l, nf):
    assert Mosfet(kind, w=w, l=l, nf=nf).finger_width == pytest.approx(w / nf)


@pytest.mark.parametrize("kind", THICK_OXIDE)
@pytest.mark.parametrize("w, l, nf, message", [
    (1010, 0.5, 1, "W/nf = 1010 um is past its largest model bin, which holds W/nf below 1010 um"),
    (1010.005, 0.5, 1, "W/nf = 1010.005 um is past its largest model bin, which holds W/nf below 1010 um"),
    (20200, 0.5, 20, "W/nf = 1010 um is past its largest model bin, which holds W/nf below 1010 um"),
    (0.415, 0.5, 1, "W per finger = 0.415 um is below the kit's minimum of 0.42 um"),
    (1, 20.2, 1, "L = 20.2 um is past its largest model bin, which holds L below 20.2 um"),
    (1, 20.205, 1, "L = 20.205 um is past its largest model bin, which holds L below 20.2 um"),
    (1, 0.495, 1, "L = 0.495 um is below the kit's minimum of 0.5 um"),
    (8.4, 0.5, 20, "W/nf = 0.42 um with nf = 20 lies on its smallest model bin edge"),
    (0.84, 0.5, 2, "W/nf = 0.42 um with nf = 2 lies on its smallest model bin edge"),
])
def test_sizes_past_the_bins_fail(kind, w, l, nf, message):
    with pytest.raises(DeviceError, match=rf"^{kind} {re.escape(message)}"):
        Mosfet(kind, w=w, l=l, nf=nf)


def bins_device(bins):
    return DeviceType(kind="pfet_test", family="mosfet", polarity="p", model="test", wmin=0.42, lmin=0.5,
                      bins=bins)


BINS = ((0.5, 1.0, 0.42, 5.0), (0.5, 1.0, 5.0, 100.0), (1.0, 20.0, 0.42, 100.0))


@pytest.mark.parametrize("bins", [BINS, tuple(reversed(BINS))])
@pytest.mark.parametrize("width, length, message", [
    (100.0, 1.0, "W/nf = 100 um is past its largest model bin, which holds W/nf below 100 um"),
    (0.415, 1.0, "W/nf = 0.415 um is below its smallest model bin, which starts at 0.42 um"),
    (1.0, 20.0, "L = 20 um is past its largest model bin, which holds L below 20 um"),
    (1.0, 0.495, "L = 0.495 um is below its smallest model bin, which starts at 0.5 um"),
])
def test_bin_edges_are_the_outermost_in_either_order(bins, width, length, message):
    with pytest.raises(DeviceError, match=rf"^pfet_test {re.escape(message)}$"):
        check_bins(bins_device(bins), width, length, 1)
    check_bins(bins_device(bins), 99.995, 19.995, 1)
    check_bins(bins_device(bins), 0.42, 0.5, 1)


def test_size_in_a_gap_between_bins_fails():
    gapped = ((0.5, 1.0, 0.42, 5.0), (1.0, 20.0, 0.42, 100.0))
    check_bins(bins_device(gapped), 4.995, 0.5, 1)
    with pytest.raises(DeviceError, match="no model bin of pfet_test holds W/nf = 5 um with L = 0.5 um"):
        check_bins(bins_device(gapped), 5.0, 0.5, 1)


def test_device_without_bins_fails():
    with pytest.raises(DeviceError, match="kit gives no model bins for pfet_test"):
        check_bins(bins_device(()), 1.0, 1.0, 1)
