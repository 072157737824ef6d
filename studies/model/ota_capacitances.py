import argparse
import dataclasses
from pathlib import Path

import numpy as np
import sympy as sp

from laddroopsizer import corners, designs
from laddroopsizer.model import compare, derive, ngspice, ours, responses

FINE = (1.0, 1e9, 400)  # Hz from, Hz to, points per decade, ngspice's second sweep


def cut(p, order):
    """The block's coefficients cut after s^ORDER as derive.second_order cuts, from the numbers of P."""
    circuit = derive.our_circuit(feedforward=True, devices=True)

    # RZ stays a symbol until the end, since with RZ = 0 the node between it and CC has no s
    rz = sp.Symbol("rz")
    values = {symbol: getattr(p, str(symbol)) for symbol in circuit.parameters if symbol != rz}
    numeric = dataclasses.replace(
        circuit, parameters=(rz,), equations=tuple(sp.expand(equation.subs(values)) for equation in circuit.equations),
    )
    result = derive.second_order(numeric, order)
    short = {symbol: expression.subs(rz, p.rz) for symbol, expression in result.abbreviations}
    terms = {name: float(sp.sympify(value).subs(short)) for name, value in result.coefficients.items()}
    return responses.Coefficients(
        **{name: terms[name] for name in ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "m9", *ours.THIRD_ORDER)},
    )


def read(frequencies, values):
    top = compare.peak(frequencies, values, "Z11")
    return top, compare.zero_phase(frequencies, values, top, "Z11")


def model(coefficients, frequencies):
    fine = compare.refined(np.asarray(frequencies))
    return read(fine, list(responses.z11(coefficients, fine)))


def text(found, measured):
    top, crossing = found
    where = "no crossing" if crossing is None else f"{crossing / 1e6:.3f} MHz ({100 * (crossing / measured[1] - 1):+.1f}%)"
    return f"{top / 1e6:.3f} MHz ({100 * (top / measured[0] - 1):+.1f}%), zero phase {where}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Peak and zero phase of Z11 on the schematic: ngspice on two grids, "
                                     "the model with and without the OTA's device capacitances, and cut at third order.")
    parser.add_argument("--runs", default="build/studies/ota_capacitances")
    args = parser.parse_args(argv)
    ldo = designs.default()
    for name in compare.CORNERS:
        for load in compare.LOADS:
            label = f"{name}_{compare.load_label(load)}"
            point, sweep = ngspice.small_signal(ldo, corners.corner(name), load, Path(args.runs) / label)
            measured = read(sweep.frequencies, sweep.z11)
            levels = [abs(value) for value in sweep.z11]
            highest = sweep.frequencies[levels.index(max(levels))]
            coarse = ngspice.SWEEP
            try:
                ngspice.SWEEP = FINE
                _, fine = ngspice.small_signal(ldo, corners.corner(name), load, Path(args.runs) / f"{label}_fine")
            finally:
                ngspice.SWEEP = coarse
            passives = point.passives
            p = ours.parameters(ldo, point, passives["RF1"], passives["RF2"], passives["CC"], passives["C_VRM"],
                                cff=passives["CFF"])
            bare = dataclasses.replace(p, **dict.fromkeys(ours.DEVICE_CAPACITANCES, 0.0))
            print(f"{name} {compare.load_label(load)}")
            print(f"  ngspice, 40 a decade     {measured[0] / 1e6:.3f} MHz, zero phase {measured[1] / 1e6:.3f} MHz, "
                  f"highest point {highest / 1e6:.3f} MHz ({100 * (highest / measured[0] - 1):+.1f}%)")
            print(f"  ngspice, 400 a decade    {text(read(fine.frequencies, fine.z11), measured)}")
            print(f"  model                    {text(model(ours.coefficients(p), sweep.frequencies), measured)}")
            print(f"  model without OTA caps   {text(model(ours.coefficients(bare), sweep.frequencies), measured)}")
            print(f"  OTA caps, third order    {text(model(cut(p, 3), sweep.frequencies), measured)}")


if __name__ == "__main__":
    main()
