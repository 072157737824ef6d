import functools
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import corners, loop, spice
from ..errors import LadderError
from . import derive, droop, ngspice, ours, responses

ROWS = {  # the rows that the screen gives a figure for, with the rows' units
    "B1_vout_min": "V",
    "B1_vout_max": "V",
    "B2_iq": "uA",
    "B3_phase_margin": "deg",
    "P0_pm_no_load": "deg",
    "B4_droop": "mV",
    "R1_release_peak": "V",
    "R2_return_droop": "mV",
    "B5_psrr_10k": "dB",
}
NO_LOAD = 0.0  # A, the load of B2 and P0 and the light end of B1, R1 and R2
MARGIN_LOADS = (50e-6, 5e-3)  # A, the loads of B3
LOOP_LOADS = (NO_LOAD, *MARGIN_LOADS)
FULL_LOAD = 5e-3  # A, the load of B5 and the heavy end of B1, R1 and R2
LOADS = tuple(sorted({*LOOP_LOADS, FULL_LOAD, droop.LOW, droop.HIGH}))  # one op each in the same run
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
    figures: dict  # row name -> figure in the row's unit, for every name in ROWS
    loops: tuple  # a Loop for each of LOOP_LOADS
    step: droop.Estimate  # droop.LOW to droop.HIGH, B4
    release: droop.Estimate  # NO_LOAD to FULL_LOAD, R1 and R2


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
        ldo, point, passives["RF1"], passives["RF2"], passives["CC"], passives.get("C_VRM", 0.0),
        cff=passives.get("CFF", 0.0),
    )


def least_margin(loops):
    """The Loop of the least phase margin among LOOPS at MARGIN_LOADS, the first of equals."""
    found = [item for item in loops if item.load in MARGIN_LOADS]
    if not found:
        raise ScreenError("no loop at the loads of B3")
    return min(found, key=lambda item: item.phase_margin)


def screen(ldo, corner, folder, root=None, vdd=None):
    """The screened figure of every row in ROWS for a design at a corner, from one ngspice run of operating points.

    CORNER is a corners.Corner or its name, and VDD a supply other than the corner's own.
    The small-signal figures come from the model on the schematic's operating points, with
    CFF in its whole transfer and a block without C_VRM taken with none. The droops come
    from droop.estimate, and B1 and B2 from the operating points themselves.
    """
    if isinstance(corner, str):
        corner = corners.corner(corner)
    if vdd is not None:
        corner = replace(corner, vdd=float(vdd))
    folder = Path(folder) / f"screen_{corner.name}_{corner.vdd:g}"
    try:
        points = dict(zip(LOADS, ngspice.operating_points(ldo, corner, list(LOADS), folder, root)))
    except spice.SpiceError as error:
        raise ScreenError(f"the operating points at {corner.name}, {corner.vdd:g} V: {error}") from None
    light, heavy = points[NO_LOAD], points[FULL_LOAD]

    start, stop, per_decade = GRID
    frequencies = start * 10 ** (np.arange(spice.sweep_points(*GRID)) / per_decade)
    try:
        loops = tuple(loop_figures(parameters(ldo, points[load]), load, frequencies) for load in LOOP_LOADS)
        supply = responses.h_vdd(ours.coefficients(parameters(ldo, heavy)), [PSRR_FREQUENCY])[0]
        step = droop.estimate(points[droop.LOW], points[droop.HIGH])
        release = droop.estimate(light, heavy)
    except (responses.ModelError, droop.DroopError) as error:
        raise ScreenError(f"the model at {corner.name}, {corner.vdd:g} V: {error}") from None

    vout = [light.nodes["VOUT"], heavy.nodes["VOUT"]]
    found = {
        "B1_vout_min": min(vout),
        "B1_vout_max": max(vout),
        "B2_iq": light.supply * 1e6,
        "B3_phase_margin": least_margin(loops).phase_margin,
        "P0_pm_no_load": loops[LOOP_LOADS.index(NO_LOAD)].phase_margin,
        "B4_droop": step.droop * 1e3,
        "R1_release_peak": heavy.nodes["VOUT"] + release.droop,  # the release starts from VOUT settled at 5 mA
        "R2_return_droop": release.droop * 1e3,
        "B5_psrr_10k": -20 * math.log10(abs(supply) / 2),  # h_vdd is peak to peak
    }
    return Screen(corner.name, corner.vdd, found, loops, step, release)


# REPORT

def lines(found):
    result = [f"screen at {found.corner}, VIN {found.vdd:g} V"]
    result += [f"  {row:<16} {found.figures[row]:.6g} {unit}" for row, unit in ROWS.items()]
    result.append("  detail")
    for item in found.loops:
        where = "never reaches unity" if item.crossing is None else f"crosses unity at {item.crossing / 1e3:.2f} kHz"
        result.append(
            f"    loop at {item.load * 1e3:g} mA: {where}, {item.crossings} crossing(s), "
            f"phase margin {item.phase_margin:.2f} deg, DC gain {20 * math.log10(item.gain):.1f} dB, "
            f"dominant pole {item.dominant_pole:.4g} Hz"
        )
    estimates = (("step", found.step, droop.LOW, droop.HIGH), ("release", found.release, NO_LOAD, FULL_LOAD))
    for name, estimate, low, high in estimates:
        result.append(
            f"    {name} {low * 1e3:g} to {high * 1e3:g} mA: dVsg {estimate.dvsg * 1e3:.1f} mV, k {estimate.k:.4f}, "
            f"dVsg / k {estimate.droop * 1e3:.1f} mV"
        )
    return result
