import math
from dataclasses import dataclass, fields
from numbers import Real

import numpy as np

from ..errors import LadderError


class ModelError(LadderError):
    pass


@dataclass(frozen=True)
class Coefficients:
    """VOUT'' + m1 VOUT' + m2 VOUT = m3 IL' + m4 IL + m5 VDD'' + m6 VDD' + m7 VDD + m8 VREF' + m9 VREF.

    IL is drawn out of VOUT, as in Kim et al., so m3 and m4 are negative. A block with CFF
    is third order or above: m0 VOUT''' joins the left side, m10 IL'', m11 VDD''' and m12 VREF'' the
    right, and the higher tuples hold the powers above those, rising. All are zero or empty in
    Kim et al.'s form.
    """

    m1: float
    m2: float
    m3: float
    m4: float
    m5: float
    m6: float
    m7: float
    m8: float
    m9: float
    m0: float = 0.0
    m10: float = 0.0
    m11: float = 0.0
    m12: float = 0.0
    higher_vout: tuple = ()  # from s^4
    higher_load: tuple = ()  # from s^3
    higher_supply: tuple = ()  # from s^4
    higher_reference: tuple = ()  # from s^3

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name.startswith("higher_"):
                if not isinstance(value, tuple):
                    raise ModelError(f"coefficients {field.name} must be a tuple, not {value!r}")
                for power, term in enumerate(value):
                    if isinstance(term, bool) or not isinstance(term, Real) or not math.isfinite(term):
                        raise ModelError(f"coefficient {field.name}[{power}] must be a finite number, not {term!r}")
                continue
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise ModelError(f"coefficient {field.name} must be a finite number, not {value!r}")
        if self.m2 == 0:
            raise ModelError("m2 is zero, so the model has no finite low-frequency gain")


def laplace(frequencies):
    f = np.asarray(frequencies, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ModelError("frequencies must be finite and not negative")
    return 2j * np.pi * f


def above(s, terms, power):
    """TERMS times the powers of S from s^POWER up, and an exact 0 for none, so Kim et al.'s form keeps every bit."""
    return sum(term * s ** (power + index) for index, term in enumerate(terms))


def denominator(c, s):
    return c.m0 * s**3 + s**2 + c.m1 * s + c.m2 + above(s, c.higher_vout, 4)


def z11(c, frequencies):
    # voltage over a current injected into VOUT, hence the minus sign
    s = laplace(frequencies)
    return -(c.m10 * s**2 + c.m3 * s + c.m4 + above(s, c.higher_load, 3)) / denominator(c, s)


def h_vref(c, frequencies):
    # peak to peak, as in Kim et al. (27)
    s = laplace(frequencies)
    return 2 * (c.m12 * s**2 + c.m8 * s + c.m9 + above(s, c.higher_reference, 3)) / denominator(c, s)


def h_vdd(c, frequencies):
    s = laplace(frequencies)
    return 2 * (c.m11 * s**3 + c.m5 * s**2 + c.m6 * s + c.m7 + above(s, c.higher_supply, 4)) / denominator(c, s)


def resonance(c, frequencies):
    f = np.asarray(frequencies, dtype=float)
    if f.ndim != 1 or f.size < 3 or np.any(np.diff(f) <= 0):
        raise ModelError("the sweep must hold at least three rising frequencies")

    # peak of |Z11|
    magnitude = np.abs(z11(c, f))
    peak = int(magnitude.argmax())

    # a peak at either end is not a resonance inside the sweep
    if peak == f.size - 1:
        raise ModelError(f"Z11 still rising at the end of the sweep ({f[-1]:.3g} Hz)")
    if peak == 0:
        raise ModelError(f"Z11 falls from the first point of the sweep ({f[0]:.3g} Hz), no peak found")
    return float(f[peak])


def low_frequency_z11(c):
    return -c.m4 / c.m2


def low_frequency_h_vref(c):
    return 2 * c.m9 / c.m2
