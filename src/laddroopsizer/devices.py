from dataclasses import dataclass

from . import kits
from .errors import DeviceError


def device_type(kit_name, kind, family):
    kit = kits.load(kit_name)
    if kind not in kit.devices:
        raise DeviceError(f"kit {kit_name} has no device '{kind}'")
    device = kit.devices[kind]
    if device.family != family:
        raise DeviceError(f"{kind} is a {device.family}, not a {family}")
    return kit, device


def check_count(name, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise DeviceError(f"{name} must be a whole number of at least 1, not {value!r}")


def check_length(kit, name, value, least, most=None):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise DeviceError(f"{name} must be a number of um, not {value!r}")
    if value < least - 1e-9:
        raise DeviceError(f"{name} = {value} um is below the kit's minimum of {least} um")
    if most is not None and value > most + 1e-9:
        raise DeviceError(f"{name} = {value} um is above the kit's maximum of {most} um")
    if not kit.on_grid(value):
        raise DeviceError(f"{name} = {value} um is off the {kit.grid} um grid")


def check_width(kit, device, name, value):
    """A width within the kit's limits, or exactly one of its widths for a device that has fixed ones."""
    if not device.widths:
        check_length(kit, name, value, device.wmin, device.wmax)
        return
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise DeviceError(f"{name} must be a number of um, not {value!r}")
    if not any(abs(value - width) < 1e-9 for width in device.widths):
        allowed = ", ".join(f"{width:.10g}" for width in device.widths)
        raise DeviceError(f"{name} = {value} um is not one of the kit's widths {allowed} um")


def check_bins(device, width, length, fingers):
    """W/nf and L within one of the model's bins.

    With ngbehavior=hsa, which the benches and signoff both set, ngspice picks the bin by
    W/nf and takes each bin as lmin <= L < lmax and wmin <= W/nf < wmax.
    """
    if not device.bins:
        raise DeviceError(f"kit gives no model bins for {device.kind}")
    width, length = round(width, 6), round(length, 6)
    least_width = min(edges[2] for edges in device.bins)
    most_width = max(edges[3] for edges in device.bins)
    least_length = min(edges[0] for edges in device.bins)
    most_length = max(edges[1] for edges in device.bins)

    # OUTER EDGES
    if width < least_width:
        raise DeviceError(f"{device.kind} W/nf = {width:.10g} um is below its smallest model bin, which starts at "
                          f"{least_width:.10g} um")
    if width >= most_width:
        raise DeviceError(f"{device.kind} W/nf = {width:.10g} um is past its largest model bin, which holds W/nf "
                          f"below {most_width:.10g} um")
    if length < least_length:
        raise DeviceError(f"{device.kind} L = {length:.10g} um is below its smallest model bin, which starts at "
                          f"{least_length:.10g} um")
    if length >= most_length:
        raise DeviceError(f"{device.kind} L = {length:.10g} um is past its largest model bin, which holds L "
                          f"below {most_length:.10g} um")

    # A finger exactly on the smallest edge is refused when nf > 1, because ngspice divides W by nf in floating
    # point and can land just below the edge.
    if fingers > 1 and width == least_width:
        raise DeviceError(f"{device.kind} W/nf = {width:.10g} um with nf = {fingers} lies on its smallest model bin "
                          f"edge, which ngspice may round below; use nf = 1 or a wider finger")
    if not any(lmin <= length < lmax and wmin <= width < wmax for lmin, lmax, wmin, wmax in device.bins):
        raise DeviceError(f"no model bin of {device.kind} holds W/nf = {width:.10g} um with L = {length:.10g} um")


def check_passive(passive, family):
    kit, device = device_type(passive.kit, passive.kind, family)
    check_count("units", passive.units)
    check_width(kit, device, f"{passive.kind} W", passive.w)
    check_length(kit, f"{passive.kind} L", passive.l, device.lmin, device.lmax)


@dataclass(frozen=True)
class Mosfet:
    kind: str
    w: float  # um, total of one instance
    l: float  # um
    nf: int = 1
    mult: int = 1  # repeated instances
    kit: str = "sky130"

    def __post_init__(self):
        kit, device = device_type(self.kit, self.kind, "mosfet")
        check_count("nf", self.nf)
        check_count("mult", self.mult)
        check_length(kit, f"{self.kind} W per finger", self.w / self.nf, device.wmin, device.wmax)
        check_length(kit, f"{self.kind} L", self.l, device.lmin, device.lmax)
        check_bins(device, self.w / self.nf, self.l, self.nf)

    @property
    def finger_width(self):
        return self.w / self.nf

    @property
    def total_width(self):
        return self.w * self.mult

    @property
    def polarity(self):
        return kits.load(self.kit).devices[self.kind].polarity

    @property
    def model(self):
        return kits.load(self.kit).devices[self.kind].model


@dataclass(frozen=True)
class Resistor:
    kind: str
    w: float  # um
    l: float  # um, body of one unit
    units: int = 1  # in series
    kit: str = "sky130"

    def __post_init__(self):
        check_passive(self, "resistor")

    @property
    def model(self):
        return kits.load(self.kit).devices[self.kind].model


@dataclass(frozen=True)
class MimCap:
    w: float  # um, one unit
    l: float  # um
    units: int = 1  # in parallel
    kind: str = "cap_mim_m3_1"
    kit: str = "sky130"

    def __post_init__(self):
        check_passive(self, "capacitor")

    @property
    def model(self):
        return kits.load(self.kit).devices[self.kind].model
