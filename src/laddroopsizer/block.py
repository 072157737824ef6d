from dataclasses import dataclass, field

from .devices import MimCap, Mosfet, Resistor
from .errors import DeviceError

PINS = ("VIN", "VOUT", "VSENSE", "VREF", "IBIAS", "VSS")
PASS_PINS = ("VIN", "GATE", "VOUT")
OTA_PINS = ("VIN", "VSS", "VFB", "VREF", "GATE", "IBIAS")
DIVIDER_PINS = ("VSENSE", "VFB", "VSS")
DECAP_PINS = ("VOUT", "GATE", "VSS")
FEEDFORWARD_PINS = ("VSENSE", "VFB")  # CFF's plates, in the decap cell
# top and bottom plate of each MIM array; CFF has VFB on top, so that the bottom plate's capacitance to the
# substrate loads VSENSE instead
MIM_PLATES = {"CC": ("VOUT", "GATE"), "C_VRM": ("VOUT", "VSS"), "CFF": ("VFB", "VSENSE")}
FLOORPLANS = ("channel", "packed")


def mim_array(first, second):
    """The MIM array whose plates are the nets FIRST and SECOND, in either order and any case, or None."""
    pair = {first.upper(), second.upper()}
    for array, plates in MIM_PLATES.items():
        if pair == set(plates):
            return array
    return None


def kind_of(name, device, kind):
    if device.kind != kind:
        raise DeviceError(f"{name} must be a {kind}, not a {device.kind}")


@dataclass(frozen=True)
class BiasPullup:
    """Holds GATE at VIN, so the pass device stays off, until IBIAS flows."""
    sense: Mosfet  # MEN, mirrored from MB, pulls ENB low once bias flows
    load: Mosfet  # MEL, one of a series stack that holds ENB at VIN otherwise
    stack: int  # MEL devices in series
    inverter_p: Mosfet  # MIP
    inverter_n: Mosfet  # MIN
    switch: Mosfet  # MPU, VIN to GATE

    def __post_init__(self):
        for name, device, kind in (
            ("sense device", self.sense, "nfet_g5v0d10v5"),
            ("pull-up load", self.load, "pfet_g5v0d10v5"),
            ("inverter PMOS", self.inverter_p, "pfet_g5v0d10v5"),
            ("inverter NMOS", self.inverter_n, "nfet_g5v0d10v5"),
            ("pull-up switch", self.switch, "pfet_g5v0d10v5"),
        ):
            kind_of(name, device, kind)
        if not isinstance(self.stack, int) or self.stack < 1:
            raise DeviceError(f"the pull-up load stack needs at least one device, not {self.stack!r}")


@dataclass(frozen=True)
class TailTracking:
    """Adds a scaled copy of the pass device's current to the OTA's tail, so that gm1 grows with the load."""
    sense: Mosfet  # MS, VIN to TRACK, on GATE beside the pass device
    diode: Mosfet  # MSD, the diode that the sense current flows into
    mirror: Mosfet  # MSM, TRACK mirrored into TAIL beside MT

    def __post_init__(self):
        kind_of("tracking sense device", self.sense, "pfet_g5v0d10v5")
        kind_of("tracking diode", self.diode, "nfet_g5v0d10v5")
        kind_of("tracking mirror", self.mirror, "nfet_g5v0d10v5")
        if self.diode.l != self.mirror.l:
            raise DeviceError("the tracking diode and mirror must have one length to mirror")

    @property
    def ratio(self):
        return self.mirror.total_width / self.diode.total_width


@dataclass(frozen=True)
class Ota:
    input_pair: Mosfet  # M1 on VFB, M2 on VREF
    mirror: Mosfet  # M3 diode, M4 output
    tail: Mosfet  # MT
    bias: Mosfet  # MB, the diode that IBIAS flows into
    dummies: int = 1  # at each end of the pair and the mirror
    pullup: BiasPullup | None = None
    tracking: TailTracking | None = None

    def __post_init__(self):
        kind_of("input pair", self.input_pair, "nfet_g5v0d10v5")
        kind_of("mirror", self.mirror, "pfet_g5v0d10v5")
        kind_of("tail", self.tail, "nfet_g5v0d10v5")
        kind_of("bias diode", self.bias, "nfet_g5v0d10v5")
        if self.tail.l != self.bias.l:
            raise DeviceError("tail and bias diode must have one length to mirror")
        if self.input_pair.nf % 2:
            raise DeviceError("the input pair needs an even finger count for a common centroid")

    @property
    def tail_ratio(self):
        return self.tail.total_width / self.bias.total_width


@dataclass(frozen=True)
class Divider:
    upper: Resistor  # RF1, VSENSE to VFB
    lower: Resistor  # RF2, VFB to VSS

    def __post_init__(self):
        if (self.upper.kind, self.upper.w, self.upper.l) != (self.lower.kind, self.lower.w, self.lower.l):
            raise DeviceError("RF1 and RF2 must be made of one unit to match")

    @property
    def ratio(self):
        return self.upper.units / self.lower.units


@dataclass(frozen=True)
class Ldo:
    pass_device: Mosfet
    ota: Ota
    divider: Divider | None = None
    cc: MimCap | None = None
    c_vrm: MimCap | None = None  # none for a block without
    cff: MimCap | None = None  # feed-forward across RF1, VSENSE to VFB
    rz: Resistor | None = None
    vref: float = 1.2
    ibias: float = 1e-6  # A
    name: str = "ldo18"
    pins: tuple = field(default=PINS)
    floorplan: str = "packed"

    def __post_init__(self):
        kind_of("pass device", self.pass_device, "pfet_g5v0d10v5")
        tracking = self.ota.tracking
        if tracking is not None and tracking.sense.l != self.pass_device.l:
            raise DeviceError(f"the tracking sense device must have the pass device's length "
                              f"{self.pass_device.l:g} um, so that it scales its current, not {tracking.sense.l:g} um")
        for name, part in self.mims.items():
            if part is not None and not isinstance(part, MimCap):
                raise DeviceError(f"{name} must be a MimCap, not a {type(part).__name__}")
        if self.pins != PINS:
            raise DeviceError(f"the block's pins are {' '.join(PINS)}")
        if self.floorplan not in FLOORPLANS:
            raise DeviceError(f"the floorplan is one of {', '.join(FLOORPLANS)}, not {self.floorplan!r}")

    @property
    def mims(self):
        """{array: MimCap or None} for every array of MIM_PLATES."""
        return {"CC": self.cc, "C_VRM": self.c_vrm, "CFF": self.cff}

    @property
    def cells(self):
        """The drawn cells, subcells first and the top cell last."""
        return tuple(f"{self.name}_{part}" for part in ("pass", "ota", "divider", "decap")) + (self.name,)

    @property
    def decap_pins(self):
        """Pins of the decap cell: VSS only with C_VRM, VSENSE and VFB only with CFF."""
        pins = DECAP_PINS if self.c_vrm is not None else DECAP_PINS[:2]
        return pins + (FEEDFORWARD_PINS if self.cff is not None else ())

    @property
    def vout_target(self):
        if self.divider is None:
            raise DeviceError("the block has no divider yet")
        return self.vref * (1 + self.divider.ratio)

    @property
    def tail_current(self):
        return self.ibias * self.ota.tail_ratio


def starting_design(kit="sky130"):
    """The sizes of the first layout, before the optimiser, in the floorplan they were drawn in."""
    hv_n = "nfet_g5v0d10v5"
    hv_p = "pfet_g5v0d10v5"
    unit = Resistor("res_xhigh_po", w=0.35, l=1.3, units=1, kit=kit)
    return Ldo(
        pass_device=Mosfet(hv_p, w=1000, l=0.5, nf=20, mult=4, kit=kit),
        ota=Ota(
            input_pair=Mosfet(hv_n, w=20, l=2, nf=2, kit=kit),
            mirror=Mosfet(hv_p, w=5, l=2, kit=kit),
            tail=Mosfet(hv_n, w=5, l=2, kit=kit),
            bias=Mosfet(hv_n, w=2.5, l=2, kit=kit),
            pullup=BiasPullup(
                sense=Mosfet(hv_n, w=5, l=2, kit=kit),
                load=Mosfet(hv_p, w=0.42, l=20, kit=kit),
                stack=4,
                inverter_p=Mosfet(hv_p, w=1, l=1, kit=kit),
                inverter_n=Mosfet(hv_n, w=1, l=1, kit=kit),
                switch=Mosfet(hv_p, w=2, l=0.5, kit=kit),
            ),
        ),
        divider=Divider(
            upper=Resistor(unit.kind, unit.w, unit.l, units=2, kit=kit),
            lower=Resistor(unit.kind, unit.w, unit.l, units=4, kit=kit),
        ),
        cc=MimCap(w=30, l=30, units=16, kit=kit),
        c_vrm=MimCap(w=30, l=30, units=82, kit=kit),
        floorplan="channel",
    )
