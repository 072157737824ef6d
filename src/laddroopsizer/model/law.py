import math
from dataclasses import dataclass, fields
from numbers import Real

from .responses import ModelError


def checked(name, value):
    # sympy expressions pass, so that the derivation can use the same law
    if hasattr(value, "free_symbols"):
        return
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")


@dataclass(frozen=True)
class MosfetLaw:
    """Piecewise-linear drain current of Kim et al., equation (2), around one bias.

    A PMOS keeps the paper's signs: its current flows from source to drain and is
    positive, so that gm and lam come out negative against V_GS and V_DS.
    """

    id0: float  # offset current, (2a)
    gm_large: float  # I_D / V_GS at the bias, (2b)
    gm: float  # dI_D/dV_GS, (2c)
    lam: float  # dI_D/dV_DS, (2d)

    def __post_init__(self):
        for field in fields(self):
            checked(field.name, getattr(self, field.name))

    @classmethod
    def at_bias(cls, current, vgs, vds, gm, lam):
        checked("vgs", vgs)
        if vgs == 0:
            raise ModelError("the law needs a nonzero V_GS at the bias, since G_m = I_D / V_GS")
        gm_large = current / vgs
        return cls(id0=(gm_large - gm) * vgs - lam * vds, gm_large=gm_large, gm=gm, lam=lam)

    def current(self, vgs, vds):
        return self.id0 + self.gm * vgs + self.lam * vds
