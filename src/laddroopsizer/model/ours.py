import math
from dataclasses import asdict, dataclass, fields
from numbers import Real

from . import expressions
from .responses import Coefficients, ModelError

DEVICES = ("MP", "M1", "M2", "M3", "M4", "MT")
TRACKING = ("MS", "MSD", "MSM")
THIRD_ORDER = ("m0", "m10", "m11", "m12")
SIGNED = ("gm_isub1", "gds_isub1", "gm_isub2", "gds_isub2")  # slopes of isub, which may fall
OTA_CAPACITANCES = (  # device, suffix in OurParameters, the capacitances the model holds
    ("M1", "1", ("cgs", "cgd", "cgb", "csb", "cdb")),
    ("M2", "2", ("cgs", "cgd", "csb", "cdb")),
    ("M3", "3", ("cgs", "cgb", "cdb")),
    ("M4", "4", ("cgs", "cgd", "cgb", "cdb")),
    ("MT", "_tail", ("cgd", "cdb")),
)
DEVICE_CAPACITANCES = tuple(f"{name}{suffix}" for _, suffix, names in OTA_CAPACITANCES for name in names)


@dataclass(frozen=True)
class OurParameters:
    """Small-signal values of our regulator, every one but the isub slopes a positive magnitude in SI units.

    M1 is on VFB at the diode side, M2 on VREF at the output side. A block without CFF keeps
    Kim et al.'s second order, which is exact with RZ = 0 and no wiring on VFB, D1 and TAIL.
    Either adds poles, which its coefficients leave out (see third_pole), and it leaves out
    the OTA's device capacitances. CFF puts a pole and a zero among the loop's own, and with
    it the OTA's capacitances put the mirror's and the pair's poles near the 5 mA resonance,
    so a block with CFF takes them all and its transfer is kept whole.
    """

    gm1: float
    gds1: float
    gm2: float
    gds2: float
    gm3: float
    gds3: float
    gm4: float
    gds4: float
    gm_pass: float
    gds_pass: float
    cgs_pass: float  # GATE to VIN
    cgd_pass: float  # GATE to VOUT, beside CC
    cgb_pass: float  # GATE to the n-well on VIN
    cdb_pass: float  # VOUT to VIN
    cc: float
    c_vrm: float  # 0 for a block without one
    rf1: float  # VSENSE to VFB
    rf2: float  # VFB to VSS
    rz: float = 0.0  # in series with CC
    gds_tail: float = 0.0
    gm_track: float = 0.0  # tail current per volt of source to gate on the pass device, 0 without tail tracking
    gds_track: float = 0.0  # tail current per volt of VIN through MS's drain conductance
    c_vout: float = 0.0  # wiring, VOUT to VSS
    c_gate: float = 0.0  # wiring, GATE to VSS
    gm_isub1: float = 0.0  # dIsub/dVgs of M1, D1 to VSS
    gds_isub1: float = 0.0  # dIsub/dVds of M1
    gm_isub2: float = 0.0  # dIsub/dVgs of M2, GATE to VSS
    gds_isub2: float = 0.0  # dIsub/dVds of M2
    c_vfb: float = 0.0  # wiring, VFB to VSS
    c_d1: float = 0.0  # wiring, D1 to VSS
    c_tail: float = 0.0  # wiring, TAIL to VSS
    c_gate_vout: float = 0.0  # wiring, beside CC
    c_gate_vin: float = 0.0  # wiring, beside cgs_pass
    c_vout_vin: float = 0.0  # wiring, beside cdb_pass
    cff: float = 0.0  # across RF1, VSENSE to VFB

    # OTA device capacitances
    cgs1: float = 0.0  # VFB to TAIL
    cgd1: float = 0.0  # VFB to D1
    cgb1: float = 0.0  # VFB to VSS
    csb1: float = 0.0  # TAIL to VSS
    cdb1: float = 0.0  # D1 to VSS
    cgs2: float = 0.0  # VREF to TAIL
    cgd2: float = 0.0  # VREF to GATE
    csb2: float = 0.0  # TAIL to VSS
    cdb2: float = 0.0  # GATE to VSS
    cgs3: float = 0.0  # D1 to VIN
    cgb3: float = 0.0  # D1 to VIN
    cdb3: float = 0.0  # D1 to VIN
    cgs4: float = 0.0  # D1 to VIN
    cgd4: float = 0.0  # D1 to GATE
    cgb4: float = 0.0  # D1 to VIN
    cdb4: float = 0.0  # GATE to VIN
    cgd_tail: float = 0.0  # TAIL to IBIAS, taken as VSS
    cdb_tail: float = 0.0  # TAIL to VSS

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise ModelError(f"{field.name} must be a finite number, not {value!r}")
            if value < 0 and field.name not in SIGNED:
                raise ModelError(f"{field.name} must not be negative, not {value!r}")
        for name in ("gm1", "gm2", "gm3", "gm4", "gm_pass", "cgs_pass", "rf1", "rf2"):
            if getattr(self, name) == 0:
                raise ModelError(f"{name} must be positive, not 0")


def generated(p):
    """The generated coefficients, of Kim et al.'s second order, or with CFF of the whole circuit."""
    values = asdict(p)
    if p.cff == 0:
        for name in ("cff", *DEVICE_CAPACITANCES):
            del values[name]
        return expressions.ours(**values)
    return expressions.ours_feedforward(**values)


def higher(terms, signal, start):
    """The terms of SIGNAL from s^START up, rising, as the generated names give them."""
    found = []
    while f"{signal}{start + len(found)}" in terms:
        found.append(terms[f"{signal}{start + len(found)}"])
    return tuple(found)


def coefficients(p):
    terms = generated(p)
    m4 = terms["m4"]  # IL drawn out of VOUT, so negative
    return Coefficients(
        m1=terms["m1"], m2=terms["m2"], m3=terms["m3"], m4=m4,
        m5=terms["m5"], m6=terms["m6"], m7=terms["m7"], m8=terms["m8"], m9=terms["m9"],
        **{name: terms[name] for name in THIRD_ORDER if name in terms},
        higher_vout=higher(terms, "vout", 4), higher_load=higher(terms, "load", 3),
        higher_supply=higher(terms, "supply", 4), higher_reference=higher(terms, "reference", 3),
    )


def third_pole(p):
    """Frequency of the poles that RZ and the wiring on VFB, D1 and TAIL add, lumped into one, in Hz.

    Kim et al.'s coefficients leave them out, which holds while this sits well above m1 / 2 pi,
    the upper bound of their own poles. RZ = 0 with no such wiring gives infinity, and so does
    a block with CFF, whose coefficients hold every pole.
    """
    time_constant = generated(p)["third_pole_time"]
    if time_constant <= 0:
        return math.inf
    return 1 / (2 * math.pi * time_constant)


WIRING = ("c_vout", "c_gate", "c_vfb", "c_d1", "c_tail", "c_gate_vout", "c_gate_vin", "c_vout_vin")


def parameters(ldo, point, rf1, rf2, cc, c_vrm, rz=0.0, wiring=None, cff=0.0):
    """OurParameters from an ngspice operating point and the passives measured on the netlist.

    The device values come from point.devices, summed over instances and fingers, with
    branch capacitances as positive numbers. M1's and M2's substrate current is taken
    where the bench probed it and left out where it did not, as gm and gds of the others
    are. Resistors, capacitors and WIRING ({name in WIRING: F}) are taken as arguments,
    so that the caller passes the values of the netlist it simulated. A block without
    C_VRM takes c_vrm = 0.
    """
    wiring = dict(wiring or {})
    unknown = sorted(set(wiring) - set(WIRING))
    if unknown:
        raise ModelError(f"{', '.join(unknown)} is not a wiring capacitance of the model")

    # block and arguments agree
    for name, part in (("divider", ldo.divider), ("cc", ldo.cc)):
        if part is None:
            raise ModelError(f"the block has no {name} yet")
    if ldo.c_vrm is None and c_vrm != 0:
        raise ModelError(f"the block has no C_VRM, but c_vrm = {c_vrm!r} was given")
    if ldo.c_vrm is not None and c_vrm == 0:
        raise ModelError("the block has a C_VRM, so its capacitance must be given")
    if ldo.rz is None and rz != 0:
        raise ModelError(f"the block has no RZ, but rz = {rz!r} was given")
    if ldo.rz is not None and rz == 0:
        raise ModelError("the block has an RZ, so its resistance must be given")
    if ldo.cff is None and cff != 0:
        raise ModelError(f"the block has no CFF, but cff = {cff!r} was given")
    if ldo.cff is not None and cff == 0:
        raise ModelError("the block has a CFF, so its capacitance must be given")

    # operating point
    missing = [name for name in DEVICES if name not in point.devices]
    if missing:
        raise ModelError(f"the operating point at {point.corner} lacks {', '.join(missing)}")
    devices = point.devices
    pass_device = devices["MP"]

    def substrate(label):
        device = devices[label]
        return (0.0, 0.0) if device.gm_isub is None else (device.gm_isub, device.gds_isub)

    gm_isub1, gds_isub1 = substrate("M1")
    gm_isub2, gds_isub2 = substrate("M2")

    # TAIL TRACKING
    # MS's small-signal current flows into MSD, and MSM copies it into the tail at gm(MSM) / gm(MSD)
    gds_tail, gm_track, gds_track = devices["MT"].gds, 0.0, 0.0
    if ldo.ota.tracking is not None:
        missing = [name for name in TRACKING if name not in devices]
        if missing:
            raise ModelError(f"the operating point at {point.corner} lacks {', '.join(missing)}")
        copied = devices["MSM"].gm / devices["MSD"].gm
        gm_track, gds_track = devices["MS"].gm * copied, devices["MS"].gds * copied
        gds_tail += devices["MSM"].gds
    return OurParameters(
        gm1=devices["M1"].gm, gds1=devices["M1"].gds,
        gm2=devices["M2"].gm, gds2=devices["M2"].gds,
        gm3=devices["M3"].gm, gds3=devices["M3"].gds,
        gm4=devices["M4"].gm, gds4=devices["M4"].gds,
        gds_tail=gds_tail, gm_track=gm_track, gds_track=gds_track,
        gm_pass=pass_device.gm, gds_pass=pass_device.gds,
        cgs_pass=pass_device.cgs, cgd_pass=pass_device.cgd,
        cgb_pass=pass_device.cgb, cdb_pass=pass_device.cdb,
        gm_isub1=gm_isub1, gds_isub1=gds_isub1, gm_isub2=gm_isub2, gds_isub2=gds_isub2,
        cc=cc, rz=rz, c_vrm=c_vrm, rf1=rf1, rf2=rf2, cff=cff, **wiring,
        **{f"{name}{suffix}": getattr(devices[label], name) for label, suffix, names in OTA_CAPACITANCES for name in names},
    )
