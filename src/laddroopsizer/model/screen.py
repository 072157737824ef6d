import functools
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import corners, loop, spice
from ..errors import LadderError
from . import derive, droop, ngspice, ours, responses

LOOP_LOADS = (50e-6, 5e-3)  # A, the loads of B3
SUPPLY_LOAD = 5e-3  # A, the load of B5
PSRR_FREQUENCY = 1e4  # Hz
GRID = (1.0, 1e9, 40)  # Hz from, Hz to, points per decade


class ScreenError(LadderError):
    pass


@dataclass(frozen=True)
class Loop:
    load: float  # A
    crossing: float | None  # Hz, of the least margin; None when the gain never reaches unity
    phase_margin: float  # deg, loop.NO_CROSSING when the gain never reaches unity
    crossings: int
    gain: float  # V/V at DC
    dominant_pole: float  # Hz, where |T| is 3 dB below its value at 1 Hz


@dataclass(frozen=True)
class Screen:
    corner: str
    vdd: float  # V
    loops: tuple  # a Loop for each of LOOP_LOADS
    psrr: float  # dB at PSRR_FREQUENCY and SUPPLY_LOAD, -20 log |VOUT / VIN|
    droop: droop.Estimate  # dVsg / k from droop.LOW to droop.HIGH

    @property
    def least_margin(self):
        """The Loop of the least phase margin, the first of equals."""
        return min(self.loops, key=lambda found: found.phase_margin)


# OPENED LOOP

@functools.cache
def opened_matrices():
    """(G, C, right, node) of the node equations with M1's gate on a test source of 1 V, as functions of OurParameters.

    The equations are G + s C times the node voltages equal to right, and node is VFB's index.
    """
    import sympy as sp

    circuit = derive.our_circuit(feedforward=True, opened=True, devices=True)
    quiet = {circuit.load: 0, circuit.supply: 0, circuit.reference: 0, derive.OPENING: 1}
    equations = [equation.subs(quiet) for equation in circuit.equations]
    matrix, right = sp.linear_eq_to_matrix(equations, circuit.dynamic)
    conductance = matrix.subs(derive.s, 0)
    capacitance = matrix.diff(derive.s)
    if sp.expand(matrix - conductance - derive.s * capacitance) != sp.zeros(*matrix.shape):
        raise ScreenError("the node equations are not linear in s")
    functions = [sp.lambdify(circuit.parameters, item, "numpy") for item in (conductance, capacitance, right)]
    node = [str(symbol) for symbol in circuit.dynamic].index("V_FB")
    return (*functions, node)


def loop_gain(p, frequencies):
    """The return ratio of M1's transconductance, the loop gain of the model, on FREQUENCIES.

    It is formed from the node equations and not from m0 to m12, which describe the closed
    loop only. H_VREF would give it if VREF and VFB reached VOUT through equal gains, but the
    DC loop gain sits in 1 - beta H_VREF(0), which the small difference of gm1 and gm2 swamps.
    """
    conductance, capacitance, right, node = opened_matrices()
    values = [getattr(p, name) for name in derive.FEEDFORWARD_PARAMETERS]
    g = np.asarray(conductance(*values), dtype=complex)
    c = np.asarray(capacitance(*values), dtype=complex)
    b = np.asarray(right(*values), dtype=complex).reshape(-1)
    s = responses.laplace(frequencies)
    solved = np.linalg.solve(g[None, :, :] + s[:, None, None] * c[None, :, :], np.broadcast_to(b, (len(s), len(b)))[..., None])
    gains = -solved[:, node, 0]  # VFB comes back inverted around a negative-feedback loop
    if not np.all(np.isfinite(gains)):
        raise ScreenError("the loop gain is not finite on the whole grid")
    return gains


def dominant_pole(frequencies, gains):
    """The first frequency where |T| is 3 dB below its value at the first point, read on a log scale."""
    size = np.abs(np.asarray(gains))
    if size.size < 2 or size[0] == 0:
        raise ScreenError("the loop gain needs two points and a value at the first")
    if not np.all(np.isfinite(size)):
        raise ScreenError("the loop gain is not finite on the whole grid")
    level = size[0] / math.sqrt(2)
    below = np.nonzero(size <= level)[0]
    if below.size == 0:
        raise ScreenError(f"the loop gain does not fall 3 dB by {frequencies[-1]:.3g} Hz")
    index = int(below[0])
    low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
    before, after = math.log10(size[index - 1]), math.log10(size[index])
    share = (before - math.log10(level)) / (before - after)
    return 10 ** (low + share * (high - low))


def loop_figures(p, load, frequencies):
    gains = loop_gain(p, frequencies)
    try:
        margin, crossing, count = loop.phase_margin(frequencies, gains)
        gain = loop_gain(p, [0.0])[0]
    except loop.LoopError as error:
        raise ScreenError(f"at {load * 1e3:g} mA: {error}") from None
    if abs(gain.imag) > 1e-9 * abs(gain) or gain.real <= 0:
        raise ScreenError(f"at {load * 1e3:g} mA the DC loop gain is {gain:.4g}, not positive, so the loop is not negative feedback")
    return Loop(load, crossing, margin, count, gain.real, dominant_pole(frequencies, gains))


# SCREEN

def parameters(ldo, point):
    passives = point.passives
    return ours.parameters(
        ldo, point, passives["RF1"], passives["RF2"], passives["CC"], passives["C_VRM"], cff=passives.get("CFF", 0.0),
    )


def screen(ldo, corner, folder, root=None, vdd=None):
    """Loop, supply rejection and droop of a design at a corner from one ngspice run of operating points.

    CORNER is a corners.Corner or its name, and VDD a supply other than the corner's own.
    The small-signal figures come from the model on the schematic's operating points, the
    droop from droop.estimate.
    """
    if isinstance(corner, str):
        corner = corners.corner(corner)
    if vdd is not None:
        corner = replace(corner, vdd=float(vdd))
    loads = sorted({*LOOP_LOADS, SUPPLY_LOAD, droop.LOW, droop.HIGH})
    points = ngspice.operating_points(ldo, corner, loads, Path(folder) / f"screen_{corner.name}_{corner.vdd:g}", root)
    by_load = dict(zip(loads, points))

    start, stop, per_decade = GRID
    frequencies = start * 10 ** (np.arange(spice.sweep_points(*GRID)) / per_decade)
    loops = tuple(loop_figures(parameters(ldo, by_load[load]), load, frequencies) for load in LOOP_LOADS)
    supply = responses.h_vdd(ours.coefficients(parameters(ldo, by_load[SUPPLY_LOAD])), [PSRR_FREQUENCY])[0]
    psrr = -20 * math.log10(abs(supply) / 2)  # h_vdd is peak to peak
    estimate = droop.estimate(by_load[droop.LOW], by_load[droop.HIGH])
    return Screen(corner.name, corner.vdd, loops, psrr, estimate)


def lines(found):
    result = [f"screen at {found.corner}, VIN {found.vdd:g} V"]
    for item in found.loops:
        where = "never reaches unity" if item.crossing is None else f"crosses unity at {item.crossing / 1e3:.2f} kHz"
        result.append(
            f"  loop at {item.load * 1e3:g} mA: {where}, phase margin {item.phase_margin:.2f} deg, "
            f"DC gain {20 * math.log10(item.gain):.1f} dB, dominant pole {item.dominant_pole:.4g} Hz"
        )
    result.append(f"  PSRR at {PSRR_FREQUENCY / 1e3:g} kHz and {SUPPLY_LOAD * 1e3:g} mA: {found.psrr:.2f} dB")
    result.append(
        f"  droop {droop.LOW * 1e3:g} to {droop.HIGH * 1e3:g} mA: dVsg {found.droop.dvsg * 1e3:.1f} mV, "
        f"k {found.droop.k:.4f}, dVsg / k {found.droop.droop * 1e3:.1f} mV"
    )
    return result
