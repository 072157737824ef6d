import math
from dataclasses import asdict, dataclass, fields, replace
from numbers import Real

from . import expressions
from .responses import Coefficients, ModelError


@dataclass(frozen=True)
class PaperParameters:
    """The NMOS-follower regulator of Kim et al., Fig. 5, with its PMOS values signed as in Table I."""

    gm_n: float  # S
    lambda_n: float  # S
    gm_p: float  # S, negative
    lambda_p: float  # S, negative
    gm_pass: float  # S
    lambda_pass: float  # S
    c_gs: float  # F, pass device
    c_gd: float
    c_gb: float
    c_sb: float
    c_vrm: float
    rf1: float  # ohm, VOUT to VFB
    rf2: float  # ohm, VFB to ground
    id0_n: float = 0.0  # A, offsets of (2a)
    id0_p: float = 0.0
    id0_pass: float = 0.0
    ibias: float = 0.0
    vdd0: float = 0.0  # V
    vref0: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise ModelError(f"{field.name} must be a finite number, not {value!r}")

        # signs of Table I
        for name in ("gm_n", "gm_pass", "c_gs", "c_vrm", "rf1", "rf2"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)!r}")
        for name in ("lambda_n", "lambda_pass", "c_gd", "c_gb", "c_sb"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)!r}")
        if self.gm_p >= 0 or self.lambda_p > 0:
            raise ModelError("the PMOS gm_p and lambda_p carry the negative sign of Table I")

    @property
    def c_pass(self):
        return self.c_gs + self.c_gd + self.c_gb

    @property
    def c_total(self):
        return self.c_vrm + self.c_gs + self.c_sb  # (23)


TABLE_I = PaperParameters(
    gm_n=0.0078, lambda_n=85e-6,
    gm_p=-0.0042, lambda_p=-40e-6,
    gm_pass=0.0432, lambda_pass=717e-6,
    c_gs=2.85e-12, c_gd=1.5e-12, c_gb=3e-12, c_sb=6.2e-12, c_vrm=300e-12,
    rf1=1e3, rf2=5.4e3,
    id0_n=-0.0092, id0_p=-0.0025, id0_pass=-0.0326, ibias=0.9e-3,
    vdd0=3.3, vref0=1.0,
)


def derived(p):
    arguments = asdict(p)
    del arguments["vdd0"], arguments["vref0"]
    return expressions.paper(**arguments)


def coefficients(p):
    terms = derived(p)
    m4 = terms["m4"]  # IL drawn out of VOUT, so negative
    return Coefficients(
        m1=terms["m1"], m2=terms["m2"], m3=terms["m3"], m4=m4,
        m5=terms["m5"], m6=terms["m6"], m7=terms["m7"], m8=terms["m8"], m9=terms["m9"],
    )


def dc_output(p):
    """VOUT at rest from the constant of (13a), with V_DD0 and V_REF0."""
    terms = derived(p)
    return (terms["constant"] + terms["m7"] * p.vdd0 + terms["m9"] * p.vref0) / terms["m2"]


def swapped(p):
    """The divider of (A2) and (15), where RF1 is the lower resistor."""
    return replace(p, rf1=p.rf2, rf2=p.rf1)


# APPENDIX AND SECTION IV.A, AS PRINTED

def appendix_coefficients(p, printed=False):
    """Equations (A1) to (A9) with RF1 as the upper resistor in (A2) and (A5) made dimensionless.

    By default (A1) is read as the derivation has it: RF2 in place of RF1, the divider
    term divided by C_TOT, and lambda_N + lambda_P as a sum of magnitudes, since Table I
    gives lambda_P negative. With printed=True, (A1), (A4) and (A7) are taken as printed.
    """
    c_total, c_pass = p.c_total, p.c_pass
    beta = p.rf2 / (p.rf1 + p.rf2)
    if printed:
        lambda_sum = p.lambda_n + p.lambda_p
        divider = (1 + p.c_gs * p.rf1 * p.gm_n / c_pass) / (p.rf1 + p.rf2)
    else:
        lambda_sum = abs(p.lambda_n) + abs(p.lambda_p)
        divider = (1 + p.c_gs * p.rf2 * p.gm_n / c_pass) / ((p.rf1 + p.rf2) * c_total)
    m1 = ((1 - p.c_gs / c_pass) * p.gm_pass + p.lambda_pass) / c_total + divider + lambda_sum / c_pass
    return Coefficients(
        m1=m1,
        m2=p.gm_n * p.gm_pass / (c_total * c_pass) * beta,
        m3=-1 / c_total,
        m4=-lambda_sum / (c_total * c_pass),
        m5=p.c_gs * p.c_gd / (c_total * c_pass),
        m6=(p.c_gd / c_pass * p.gm_pass + p.lambda_pass) / c_total,
        m7=(p.gm_pass + p.lambda_pass) * lambda_sum / (c_total * c_pass),
        m8=p.c_gs * p.gm_n / (c_total * c_pass),
        m9=p.gm_pass * p.gm_n / (c_total * c_pass),
    )


def active_inductance(p):
    return p.c_pass / (p.gm_n * p.gm_pass) * (1 + p.rf1 / p.rf2)  # (24)


def resonance_estimate(p):
    return 1 / (2 * math.pi * math.sqrt(p.c_total * active_inductance(p)))  # (22)


def dc_impedance(p):
    return (abs(p.lambda_n) + abs(p.lambda_p)) / (p.gm_n * p.gm_pass) * (1 + p.rf1 / p.rf2)  # (21)
