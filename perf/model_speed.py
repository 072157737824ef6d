#!/usr/bin/env python3
import argparse
import re
import statistics
import time
from pathlib import Path

import numpy as np

from laddroopsizer import corners, netlist, spice
from laddroopsizer.block import starting_design
from laddroopsizer.model import compare, ngspice, ours, responses

MODEL_SWEEPS = 2000
NGSPICE_RUNS = 3
AC_TIME = re.compile(r"^\s*AC analysis time\s*=\s*(\S+)\s*$", re.M)


def ac_run(ldo, corner, folder):
    """Operating point and one .ac of Z11 on the comparison's grid, with ngspice's own timing."""
    netlist.write_views(ldo, folder)
    control = [
        "op",
        *ngspice.operating_point_lines(ldo, "op"),
        *ngspice.passive_lines(ldo),
        "set wr_singlescale",
        "set wr_vecnames",
        "alter iinj acmag=1",
        *ngspice.sweep_control("z11"),
        "rusage everything",
    ]
    text = ngspice.deck(ldo, corner, f"LDO model speed at {corner.name}", {"Iload": f"dc {compare.LOAD:g}"}, control)
    start = time.perf_counter()
    log = spice.run(text, folder)
    wall = time.perf_counter() - start

    # the .ac alone, which includes its own operating point
    found = AC_TIME.findall(log)
    if len(found) != 1:
        raise SystemExit(f"{folder}: expected one 'AC analysis time' in the log, found {len(found)}")
    values = spice.parse(log, ngspice.names(ldo, "op") + ngspice.passive_names(ldo))
    point = ngspice.operating_point(ldo, corner, compare.LOAD, values, "op", ngspice.capacitors(ldo, values))
    start_hz, stop_hz, per_decade = ngspice.SWEEP
    rows = spice.sweep_points(start_hz, stop_hz, per_decade)
    frequencies = spice.read_table(folder / "z11.txt", ("frequency", "v(vout)", "v(vout)"), rows)[0]
    return point, np.asarray(frequencies), spice.number(found[0], "AC analysis time"), wall


def model_sweep(parameters, frequencies):
    coefficients = ours.coefficients(parameters)
    return responses.z11(coefficients, frequencies), responses.h_vref(coefficients, frequencies)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model sweeps per ngspice .ac")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", default="build/model/speed")
    parser.add_argument("--sweeps", type=int, default=MODEL_SWEEPS, help="model sweeps to time")
    parser.add_argument("--ac-runs", type=int, default=NGSPICE_RUNS, help="ngspice runs to time")
    args = parser.parse_args(argv)
    if args.sweeps < 1 or args.ac_runs < 1:
        parser.error("--sweeps and --ac-runs take a count of at least 1")
    ldo = starting_design()
    corner = corners.corner(args.corner)
    folder = Path(args.runs)
    folder.mkdir(parents=True, exist_ok=True)

    # NGSPICE
    ac_times, wall_times = [], []
    for _ in range(args.ac_runs):
        point, frequencies, ac_time, wall = ac_run(ldo, corner, folder)
        ac_times.append(ac_time)
        wall_times.append(wall)
    ac_time = statistics.median(ac_times)
    wall = statistics.median(wall_times)

    # MODEL
    passives = point.passives
    parameters = ours.parameters(ldo, point, passives["RF1"], passives["RF2"], passives["CC"], passives["C_VRM"])
    model_sweep(parameters, frequencies)
    start = time.perf_counter()
    for _ in range(args.sweeps):
        model_sweep(parameters, frequencies)
    sweep_time = (time.perf_counter() - start) / args.sweeps

    start_hz, stop_hz, per_decade = ngspice.SWEEP
    print(f"grid               {len(frequencies)} points, ac dec {per_decade} {start_hz:g} {stop_hz:g}, {corner.name}, "
          f"{compare.LOAD * 1e3:g} mA")
    print(f"model sweep        {sweep_time * 1e6:.1f} us (coefficients, Z11 and H_VREF, mean of {args.sweeps})")
    print(f"ngspice .ac        {ac_time * 1e3:.2f} ms (ngspice's AC analysis time, median of {args.ac_runs} runs)")
    print(f"ngspice run        {wall * 1e3:.0f} ms (start, model library, op and .ac, median of {args.ac_runs} runs)")
    print(f"model_sweeps_per_ac = {ac_time / sweep_time:.0f}")
    print(f"model_sweeps_per_run = {wall / sweep_time:.0f}")


if __name__ == "__main__":
    main()
