import math
from dataclasses import astuple, dataclass, replace

from .. import kits
from ..kits.sky130 import GRID
from ..block import Divider, Ldo, Ota, starting_design
from ..devices import MimCap, Mosfet, Resistor
from ..errors import DeviceError, LadderError
from ..layout.ota_cell import TAIL_FINGERS

N_KIND = "nfet_g5v0d10v5"
P_KIND = "pfet_g5v0d10v5"
OTA_LENGTH = 2.0  # um, pair, mirror, tail and bias diode
PASS_FINGER = 50.0  # um
PASS_LENGTH = 0.5  # um
BIAS_WIDTH = 2.5  # um, the diode that IBIAS flows into
TAIL_FINGER = 10.0  # um at most
DIVIDER_KIND = "res_xhigh_po"
DIVIDER_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # um, the widths the kit draws
WIDTH_STEP = 0.5  # um, finger widths of the pair and the mirror
LENGTH_STEP = 0.1  # um, divider unit length
MIM_SIDE = 30.0  # um


class KnobError(LadderError):
    pass


class Refused(LadderError):
    """A candidate that the device checks or the drawers refuse, which costs no bench run."""


@dataclass(frozen=True)
class Knob:
    name: str
    low: float
    high: float
    integer: bool


KNOBS = (
    Knob("pass_mult", 2, 8, True),
    Knob("pass_nf", 10, 20, True),  # fingers of PASS_FINGER each
    Knob("tail_ratio", 1, 32, True),  # tail width over the bias diode's, so the tail current in uA
    Knob("pair_finger", 5.0, 20.0, False),  # um
    Knob("pair_half_nf", 1, 8, True),  # the pair's nf is twice this, for the A B B A blocks
    Knob("mirror_finger", 2.5, 10.0, False),  # um, the widest that the range cells were signed off with
    Knob("mirror_nf", 1, 8, True),
    Knob("divider_width", 0, len(DIVIDER_WIDTHS) - 1, True),  # index into DIVIDER_WIDTHS
    Knob("divider_length", 1.3, 30.0, False),  # um of one unit
    Knob("divider_units", 1, 4, True),  # RF1 of this many units, RF2 of twice as many
    Knob("cc_units", 4, 40, True),
    Knob("c_vrm_units", 0, 120, True),  # C_VRM, none at 0
    Knob("cff_units", 0, 10, True),  # feed-forward across RF1, none at 0
)
KNOBS_BY_NAME = {knob.name: knob for knob in KNOBS}
STEPS = {"pair_finger": WIDTH_STEP, "mirror_finger": WIDTH_STEP, "divider_length": LENGTH_STEP}


@dataclass(frozen=True)
class Knobs:
    pass_mult: int
    pass_nf: int
    tail_ratio: int
    pair_finger: float
    pair_half_nf: int
    mirror_finger: float
    mirror_nf: int
    divider_width: int
    divider_length: float
    divider_units: int
    cc_units: int
    c_vrm_units: int
    cff_units: int

    def __post_init__(self):
        for knob in KNOBS:
            value = getattr(self, knob.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise KnobError(f"{knob.name} must be a finite number, not {value!r}")
            if knob.integer and not isinstance(value, int):
                raise KnobError(f"{knob.name} must be a whole number, not {value!r}")
            if not knob.low <= value <= knob.high:
                raise KnobError(f"{knob.name} = {value} is outside {knob.low} to {knob.high}")

    def vector(self):
        return [float(value) for value in astuple(self)]

    def label(self):
        return (f"pass {self.pass_mult}x{self.pass_nf}, tail {self.tail_ratio}, pair {self.pair_finger:g}x{2 * self.pair_half_nf}, "
                f"mirror {self.mirror_finger:g}x{self.mirror_nf}, divider {self.divider_units}:{2 * self.divider_units} "
                f"of {DIVIDER_WIDTHS[self.divider_width]:g}/{self.divider_length:g}, CC {self.cc_units}, "
                f"C_VRM {self.c_vrm_units}, CFF {self.cff_units}")



def bounds():
    return [(knob.low, knob.high) for knob in KNOBS]


def integrality():
    return [knob.integer for knob in KNOBS]


def snapped(value, step):
    return round(round(value / step) * step, 6)


def from_vector(vector):
    """Knobs from a point of the search space: integer knobs rounded, lengths on their step, all inside the bounds."""
    if len(vector) != len(KNOBS):
        raise KnobError(f"a point of the search space has {len(KNOBS)} values, not {len(vector)}")
    values = {}
    for knob, value in zip(KNOBS, vector):
        value = float(value)
        if not math.isfinite(value):
            raise KnobError(f"{knob.name} = {value} is not finite")
        value = min(max(value, knob.low), knob.high)
        if knob.integer:
            values[knob.name] = int(round(value))
        else:
            values[knob.name] = min(max(snapped(value, STEPS[knob.name]), knob.low), knob.high)
    return Knobs(**values)


def of_design(ldo):
    """The knobs of a design whose sizes the knobs can express, or a KnobError naming the first that they cannot."""
    def need(condition, what):
        if not condition:
            raise KnobError(f"the knobs cannot express {what}")

    ota = ldo.ota
    need(ldo.pass_device.finger_width == PASS_FINGER and ldo.pass_device.l == PASS_LENGTH, "the pass device's fingers")
    need(ota.bias.total_width == BIAS_WIDTH and ota.bias.l == OTA_LENGTH, "the bias diode")
    need(all(device.l == OTA_LENGTH for device in (ota.input_pair, ota.mirror, ota.tail)), "the OTA's lengths")
    ratios = [ratio for ratio in range(KNOBS_BY_NAME["tail_ratio"].low, KNOBS_BY_NAME["tail_ratio"].high + 1)
              if tail(ratio) == (ota.tail.total_width, ota.tail.nf)]
    need(len(ratios) == 1, "the tail")
    ratio, = ratios
    need(ldo.divider.upper.w in DIVIDER_WIDTHS and ldo.divider.upper.kind == DIVIDER_KIND, "the divider unit")
    need(ldo.divider.lower.units == 2 * ldo.divider.upper.units, "the divider ratio")
    need(ldo.rz is None, "RZ")
    return Knobs(
        pass_mult=ldo.pass_device.mult,
        pass_nf=ldo.pass_device.nf,
        tail_ratio=ratio,
        pair_finger=ota.input_pair.finger_width,
        pair_half_nf=ota.input_pair.nf // 2,
        mirror_finger=ota.mirror.finger_width,
        mirror_nf=ota.mirror.nf,
        divider_width=DIVIDER_WIDTHS.index(ldo.divider.upper.w),
        divider_length=ldo.divider.upper.l,
        divider_units=ldo.divider.upper.units,
        cc_units=ldo.cc.units,
        c_vrm_units=ldo.c_vrm.units if ldo.c_vrm is not None else 0,
        cff_units=ldo.cff.units if ldo.cff is not None else 0,
    )


def tail(ratio):
    """(width, fingers) of a tail RATIO times the bias diode's width, in the fewest fingers of at most TAIL_FINGER.

    Where no count up to TAIL_FINGERS divides the width on the grid, the fingers of the fewest are taken down to
    the grid, which leaves the ratio less than a grid step per finger short.
    """
    width = BIAS_WIDTH * ratio
    fewest = max(1, math.ceil(width / TAIL_FINGER - 1e-9))
    for count in range(fewest, TAIL_FINGERS + 1):
        steps = width / count / GRID
        if abs(steps - round(steps)) < 1e-6:
            return round(width, 6), count
    return round(math.floor(width / fewest / GRID) * GRID * fewest, 6), fewest


def design(knobs, kit="sky130"):
    """The Ldo of the knobs in the packed floorplan, or Refused when a device check refuses it.

    The bias pull-up, VREF and IBIAS are those of the starting design.
    """
    start = starting_design(kit)
    try:
        unit = dict(kind=DIVIDER_KIND, w=DIVIDER_WIDTHS[knobs.divider_width], l=knobs.divider_length, kit=kit)
        pair_nf = 2 * knobs.pair_half_nf
        tail_width, tail_fingers = tail(knobs.tail_ratio)
        ota = Ota(
            input_pair=Mosfet(N_KIND, w=round(knobs.pair_finger * pair_nf, 6), l=OTA_LENGTH, nf=pair_nf, kit=kit),
            mirror=Mosfet(P_KIND, w=round(knobs.mirror_finger * knobs.mirror_nf, 6), l=OTA_LENGTH, nf=knobs.mirror_nf, kit=kit),
            tail=Mosfet(N_KIND, w=tail_width, l=OTA_LENGTH, nf=tail_fingers, kit=kit),
            bias=Mosfet(N_KIND, w=BIAS_WIDTH, l=OTA_LENGTH, kit=kit),
            pullup=start.ota.pullup,
        )
        return replace(
            start,
            pass_device=Mosfet(P_KIND, w=PASS_FINGER * knobs.pass_nf, l=PASS_LENGTH, nf=knobs.pass_nf,
                               mult=knobs.pass_mult, kit=kit),
            ota=ota,
            divider=Divider(upper=Resistor(units=knobs.divider_units, **unit),
                            lower=Resistor(units=2 * knobs.divider_units, **unit)),
            cc=MimCap(w=MIM_SIDE, l=MIM_SIDE, units=knobs.cc_units, kit=kit),
            c_vrm=MimCap(w=MIM_SIDE, l=MIM_SIDE, units=knobs.c_vrm_units, kit=kit) if knobs.c_vrm_units else None,
            cff=MimCap(w=MIM_SIDE, l=MIM_SIDE, units=knobs.cff_units, kit=kit) if knobs.cff_units else None,
            floorplan="packed",
        )
    except DeviceError as error:
        raise Refused(f"refused by the device checks: {error}") from None


def area(ldo):
    """The bounding box of the drawn top cell in um2, the figure that signoff reports as ldo18.area_um2.

    A drawer's LayoutError refuses the candidate.
    """
    from ..layout import draw
    from ..layout.shapes import LayoutError

    try:
        (x0, y0), (x1, y1) = draw(ldo, kits.load(ldo.pass_device.kit))[ldo.name].bounding_box()
    except (LayoutError, DeviceError) as error:
        raise Refused(f"refused by the drawers: {error}") from None
    return (x1 - x0) * (y1 - y0)
