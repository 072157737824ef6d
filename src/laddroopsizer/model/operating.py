from dataclasses import dataclass, field


@dataclass(frozen=True)
class DevicePoint:
    """Small-signal values of one schematic device, summed over its instances and fingers (SI units).

    isub is the impact-ionisation current between drain and body. Where the body is on
    the source, gm and gds include its derivatives gm_isub and gds_isub. The three
    are None where the bench had no probes.
    """
    id: float  # drain current, magnitude
    vgs: float  # V, gate to source as on the terminals, negative for an on PMOS
    vds: float  # V, drain to source as on the terminals
    gm: float
    gds: float
    gmb: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0
    cgb: float = 0.0
    csb: float = 0.0
    cdb: float = 0.0
    isub: float | None = None
    gm_isub: float | None = None  # dIsub/dVgs
    gds_isub: float | None = None  # dIsub/dVds


@dataclass(frozen=True)
class OperatingPoint:
    corner: str
    load: float  # A drawn from VOUT
    devices: dict = field(default_factory=dict)  # MP, M1, M2, M3, M4, MT, MB -> DevicePoint
    nodes: dict = field(default_factory=dict)  # VOUT, GATE, VFB, D1, TAIL, VIN -> volts
    passives: dict = field(default_factory=dict)  # RF1, RF2, RZ (ohm) and CC, C_VRM, CFF (F) at the corner
    supply: float | None = None  # A drawn from VIN, IBIAS and the load included, where the run read it
