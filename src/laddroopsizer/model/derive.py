import sys
import time
from dataclasses import dataclass
from pathlib import Path

import sympy as sp

from .law import MosfetLaw

s = sp.Symbol("s")  # d/dt
OPENING = sp.Symbol("V_T")  # test source on M1's gate in the opened loop
GENERATED = Path(__file__).with_name("expressions.py")

PAPER_PARAMETERS = (
    "gm_n", "lambda_n", "gm_p", "lambda_p", "gm_pass", "lambda_pass",
    "c_gs", "c_gd", "c_gb", "c_sb", "c_vrm", "rf1", "rf2",
    "id0_n", "id0_p", "id0_pass", "ibias",
)
OUR_PARAMETERS = (
    "gm1", "gds1", "gm2", "gds2", "gm3", "gds3", "gm4", "gds4", "gds_tail", "gm_track", "gds_track",
    "gm_pass", "gds_pass", "cgs_pass", "cgd_pass", "cgb_pass", "cdb_pass",
    "cc", "rz", "c_vrm", "rf1", "rf2", "c_vout", "c_gate",
    "gm_isub1", "gds_isub1", "gm_isub2", "gds_isub2",
    "c_vfb", "c_d1", "c_tail", "c_gate_vout", "c_gate_vin", "c_vout_vin",
)
DEVICE_PARAMETERS = (  # the OTA's device capacitances
    "cgs1", "cgd1", "cgb1", "csb1", "cdb1", "cgs2", "cgd2", "csb2", "cdb2",
    "cgs3", "cgb3", "cdb3", "cgs4", "cgd4", "cgb4", "cdb4", "cgd_tail", "cdb_tail",
)
FEEDFORWARD_PARAMETERS = OUR_PARAMETERS + ("cff",) + DEVICE_PARAMETERS


@dataclass(frozen=True)
class Circuit:
    name: str
    parameters: tuple
    equations: tuple  # node equations, each equal to zero
    algebraic: tuple  # unknowns of the equations that hold no s, solved first
    dynamic: tuple  # the remaining unknowns, VOUT first
    load: sp.Symbol  # current drawn out of VOUT
    supply: sp.Symbol
    reference: sp.Symbol


@dataclass(frozen=True)
class SecondOrder:
    abbreviations: tuple  # (symbol, expression) pairs, in order
    coefficients: dict  # m1 to m9, constant, third_pole_time, m0 and m10 to m12 from the third order, and above


# PAPER CIRCUIT

def paper_circuit():
    p = {name: sp.Symbol(name) for name in PAPER_PARAMETERS}
    v_g, v_s, v_pass, v_fb, v_out = sp.symbols("V_G V_S V_PASS V_FB V_OUT")
    i_l, v_dd, v_ref = sp.symbols("I_L V_DD V_REF")

    # (3) to (7), with the signs of Table I
    nmos = MosfetLaw(p["id0_n"], sp.Symbol("Gm_n"), p["gm_n"], p["lambda_n"])
    pmos = MosfetLaw(p["id0_p"], sp.Symbol("Gm_p"), p["gm_p"], p["lambda_p"])
    follower = MosfetLaw(p["id0_pass"], sp.Symbol("Gm_pass"), p["gm_pass"], p["lambda_pass"])
    i1 = nmos.current(v_ref - v_s, v_g - v_s)
    i2 = nmos.current(v_fb - v_s, v_pass - v_s)
    i3 = pmos.current(v_g - v_dd, v_g - v_dd)
    i4 = pmos.current(v_g - v_dd, v_pass - v_dd)
    i_pass = follower.current(v_pass - v_out, v_dd - v_out)

    # (8) to (12)
    # Equation (9) prints +C_SB and +C_VRM. KCL at VOUT needs both negative, which is what
    # the Appendix's C_VRM + C_GS + C_SB assumes, so they are written negative here.
    rf1, rf2 = p["rf1"], p["rf2"]
    c_gs, c_gd, c_gb = p["c_gs"], p["c_gd"], p["c_gb"]
    c_out = p["c_sb"] + p["c_vrm"]
    equations = (
        i4 - i2 + c_gd * s * (v_dd - v_pass) - c_gs * s * (v_pass - v_out) - c_gb * s * v_pass,  # (8)
        i_pass + c_gs * s * (v_pass - v_out) - c_out * s * v_out - v_out / (rf1 + rf2) - i_l,  # (9)
        i1 - i3,  # (10)
        p["ibias"] - i1 - i2,  # (11)
        v_fb - rf2 / (rf1 + rf2) * v_out,  # (12)
    )
    return Circuit("paper", tuple(p.values()), equations, (v_g, v_s, v_fb), (v_out, v_pass), i_l, v_dd, v_ref)


# OUR CIRCUIT

def our_circuit(feedforward=False, opened=False, devices=False):
    """Our regulator, with CFF across RF1 when FEEDFORWARD and the OTA's device capacitances when DEVICES.

    OPENED drives M1's gate from OPENING instead of VFB, which breaks the loop for its return ratio.
    """
    p = {name: sp.Symbol(name) for name in FEEDFORWARD_PARAMETERS}
    v_d1, v_tail, v_fb, v_gate, v_out, v_x = sp.symbols("V_D1 V_TAIL V_FB V_GATE V_OUT V_X")
    i_l, v_in, v_ref = sp.symbols("I_L V_IN V_REF")
    v_m1 = OPENING if opened else v_fb

    # Written in deviations from the operating point, so every I_D0 drops out.
    # The PMOS laws take negative gm and lam, as Table I does for the paper's mirror.
    def nmos(gm, gds):
        return MosfetLaw(0, 0, gm, gds)

    def pmos(gm, gds):
        return MosfetLaw(0, 0, -gm, -gds)

    i1 = nmos(p["gm1"], p["gds1"]).current(v_m1 - v_tail, v_d1 - v_tail)
    i2 = nmos(p["gm2"], p["gds2"]).current(v_ref - v_tail, v_gate - v_tail)
    i3 = pmos(p["gm3"], p["gds3"]).current(v_d1 - v_in, v_d1 - v_in)
    i4 = pmos(p["gm4"], p["gds4"]).current(v_d1 - v_in, v_gate - v_in)
    # the tail tracking sinks more current from TAIL as the pass gate falls below VIN, and as VIN rises over MS
    i_tail = nmos(0, p["gds_tail"]).current(0, v_tail) + p["gm_track"] * (v_in - v_gate) + p["gds_track"] * v_in
    i_pass = pmos(p["gm_pass"], p["gds_pass"]).current(v_gate - v_in, v_out - v_in)

    # M1 and M2 have their body on VSS, so their substrate current leaves D1 and GATE but not TAIL
    i_sub1 = p["gm_isub1"] * (v_m1 - v_tail) + p["gds_isub1"] * (v_d1 - v_tail)
    i_sub2 = p["gm_isub2"] * (v_ref - v_tail) + p["gds_isub2"] * (v_gate - v_tail)

    # RZ from VOUT to V_X, CC from V_X to GATE
    i_cc = p["cc"] * s * (v_x - v_gate)
    i_cgd = (p["cgd_pass"] + p["c_gate_vout"]) * s * (v_out - v_gate)

    # CFF across RF1. The kit's MIM model has no bottom-plate capacitance to the substrate,
    # so the plate on VSENSE adds nothing to VOUT's own capacitance.
    i_cff = p["cff"] * s * (v_out - v_fb) if feedforward else 0

    # Kim et al.'s VOUT / (RF1 + RF2) holds while VFB follows the divider, which CFF ends
    i_divider = (v_out - v_fb) / p["rf1"] if feedforward else v_out / (p["rf1"] + p["rf2"])

    # OTA device capacitances, each between two nets, with IBIAS taken as VSS. M1's gate
    # capacitances stay on VFB in the opened loop, so the return ratio is that of gm1 alone.
    branches = (
        (p["cgs1"], v_fb, v_tail), (p["cgd1"], v_fb, v_d1), (p["cgb1"], v_fb, 0), (p["cdb1"], v_d1, 0),
        (p["csb1"] + p["csb2"] + p["cgd_tail"] + p["cdb_tail"], v_tail, 0),
        (p["cgs2"], v_tail, v_ref), (p["cgd2"], v_gate, v_ref), (p["cdb2"], v_gate, 0),
        (p["cgs3"] + p["cgb3"] + p["cdb3"] + p["cgs4"] + p["cgb4"], v_d1, v_in),
        (p["cgd4"], v_d1, v_gate), (p["cdb4"], v_gate, v_in),
    ) if devices else ()

    def device(node):
        total = 0
        for capacitance, first, second in branches:
            if node in (first, second):
                other = second if node == first else first
                total += capacitance * s * (other - node)
        return total

    c_gate_in = p["cgs_pass"] + p["cgb_pass"] + p["c_gate_vin"]
    c_out_in = p["cdb_pass"] + p["c_vout_vin"]
    c_out = p["c_vrm"] + p["c_vout"]
    rf1, rf2 = p["rf1"], p["rf2"]

    # Wiring on D1, TAIL and VFB makes every node dynamic, so nothing is solved ahead of Cramer's rule.
    equations = (
        i3 - i1 - i_sub1 - p["c_d1"] * s * v_d1 + device(v_d1),  # D1
        i1 + i2 - i_tail - p["c_tail"] * s * v_tail + device(v_tail),  # TAIL
        (v_out - v_fb) / rf1 + i_cff - v_fb / rf2 - p["c_vfb"] * s * v_fb + device(v_fb),  # VFB
        i4 - i2 - i_sub2 + i_cc + i_cgd + c_gate_in * s * (v_in - v_gate) - p["c_gate"] * s * v_gate
        + device(v_gate),  # GATE
        i_pass - i_cc - i_cgd - i_cff - c_out_in * s * (v_out - v_in) - c_out * s * v_out - i_divider - i_l,  # VOUT
        v_out - v_x - p["rz"] * i_cc,  # V_X
    )
    dynamic = (v_out, v_gate, v_x, v_d1, v_tail, v_fb)
    parameters = OUR_PARAMETERS + (("cff",) if feedforward else ()) + (DEVICE_PARAMETERS if devices else ())
    name = "ours_feedforward" if feedforward else "ours"
    return Circuit(name, tuple(p[key] for key in parameters), equations, (), dynamic, i_l, v_in, v_ref)


# ELIMINATION

def second_order(circuit, order=2):
    """The coefficients of VOUT's equation cut after s^ORDER, 2 for Kim et al.'s form or 3, or whole for None."""
    # algebraic nodes first
    fixed = [e for e in circuit.equations if not e.has(s)]
    moving = [e for e in circuit.equations if e.has(s)]
    if len(fixed) != len(circuit.algebraic):
        raise ValueError(f"{circuit.name}: {len(fixed)} equations hold no s, for {len(circuit.algebraic)} algebraic nodes")
    if fixed:
        solutions = sp.solve(fixed, circuit.algebraic, dict=True)
        if len(solutions) != 1:
            raise ValueError(f"{circuit.name}: the algebraic nodes have no single solution")
        moving = [sp.numer(sp.together(e.subs(solutions[0]))) for e in moving]

    # each s-free coefficient becomes a short symbol
    signals = circuit.dynamic + (circuit.load, circuit.supply, circuit.reference)
    abbreviations = []
    rows = []
    for equation in moving:
        row = 0
        for monomial, coefficient in sp.Poly(sp.expand(equation), s, *signals).terms():
            name = sp.Symbol(f"k{len(abbreviations)}")
            abbreviations.append((name, sp.factor(coefficient)))
            row += name * sp.prod(g**e for g, e in zip((s,) + signals, monomial))
        rows.append(row)

    # Cramer's rule for VOUT
    matrix, right = sp.linear_eq_to_matrix(rows, circuit.dynamic)
    denominator = sp.Poly(sp.expand(matrix.det(method="berkowitz")), s)
    matrix[:, 0] = right
    inputs = (circuit.load, circuit.supply, circuit.reference)
    numerator = sp.Poly(sp.expand(matrix.det(method="berkowitz")), s, *inputs)

    def part(signal, power):
        exponents = [0, 0, 0]
        if signal is not None:
            exponents[inputs.index(signal)] = 1
        return numerator.coeff_monomial((power, *exponents))

    # RZ and the wiring on D1, TAIL and VFB add fast poles. Numerator and denominator are both
    # divided by (1 + tau s) with tau = a3/a2 and cut after s^2, which leaves the denominator
    # an error of second order in the fast time constants. A plain cut leaves one of first
    # order, enough to tilt the flat |Z11| of 5 mA. Exact when all are zero.
    # CFF's pole and zero and the OTA's own poles sit near the loop's, so that circuit is kept whole.
    whole = order is None
    if whole:
        order = denominator.degree()
    a = [denominator.coeff_monomial((power,)) for power in range(order + 2)]
    if a[order] == 0:
        raise ValueError(f"{circuit.name}: the denominator has no term in s^{order}")
    tau = a[order + 1] / a[order]

    def divided(*terms):
        series = []
        for term in terms:
            series.append(term - tau * series[-1] if series else term)
        return series

    # a whole numerator may reach s^order, one power above a cut one
    top = order + 1 if whole else order
    b = divided(*a[:order + 1])
    load = divided(*[part(circuit.load, power) for power in range(top)])
    supply = divided(*[part(circuit.supply, power) for power in range(order + 1)])
    reference = divided(*[part(circuit.reference, power) for power in range(top)])
    unscaled = {
        "m1": b[1], "m2": b[0], "m3": load[1], "m4": load[0], "m5": supply[2], "m6": supply[1], "m7": supply[0],
        "m8": reference[1], "m9": reference[0],
        "constant": part(None, 0),  # d/dt of a constant is zero
    }
    if order >= 3:
        unscaled.update(m0=b[3], m10=load[2], m11=supply[3], m12=reference[2])

    # powers above the third order, named after the signal and the power of s
    for power in range(4, order + 1):
        unscaled[f"vout{power}"] = b[power]
        unscaled[f"supply{power}"] = supply[power]
    for power in range(3, top):
        unscaled[f"load{power}"] = load[power]
        unscaled[f"reference{power}"] = reference[power]
    coefficients = {name: value / b[2] for name, value in unscaled.items()}
    coefficients["third_pole_time"] = tau
    return SecondOrder(tuple(abbreviations), coefficients)


# GENERATED MODULE

def render_function(circuit, result):
    lines = [f"def {circuit.name}({', '.join(str(p) for p in circuit.parameters)}):"]

    # abbreviations from the parameters
    names, values = zip(*result.abbreviations)
    replacements, reduced = sp.cse(values, symbols=sp.numbered_symbols("x"))
    lines += [f"    {name} = {sp.pycode(value)}" for name, value in replacements]
    lines += [f"    {name} = {sp.pycode(value)}" for name, value in zip(names, reduced)]

    # coefficients from the abbreviations
    replacements, reduced = sp.cse(list(result.coefficients.values()), symbols=sp.numbered_symbols("y"))
    lines += [f"    {name} = {sp.pycode(value)}" for name, value in replacements]
    lines.append("    return {")
    lines += [f'        "{name}": {sp.pycode(value)},' for name, value in zip(result.coefficients, reduced)]
    lines.append("    }")
    return "\n".join(lines)


def render():
    header = "# Generated by python -m laddroopsizer.model.derive from the node equations in derive.py, do not edit."
    results = (
        (paper_circuit(), 2),
        (our_circuit(), 2),
        (our_circuit(feedforward=True, devices=True), None),
    )
    functions = [render_function(circuit, second_order(circuit, order)) for circuit, order in results]
    return header + "\n\n\n" + "\n\n\n".join(functions) + "\n"


def main(arguments):
    target = Path(arguments[0]) if arguments else GENERATED
    start = time.perf_counter()
    text = render()
    target.write_text(text)
    print(f"wrote {target} in {time.perf_counter() - start:.1f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
