#!/usr/bin/env python3
import argparse
import re
import statistics
import time
from pathlib import Path

import numpy as np

from laddroopsizer import corners, netlist, spice
from laddroopsizer.designs import default
from laddroopsizer.model import compare, ngspice, ours, responses, wiring

MODEL_SWEEPS = 2000
NGSPICE_RUNS = 3
AC_TIME = re.compile(r"^\s*AC analysis time\s*=\s*(\S+)\s*$", re.M)


def ac_run(ldo, corner, folder, extracted=None):
    """Operating point and one .ac of Z11 on the comparison's grid, with ngspice's own timing.

    EXTRACTED is the path of the flat netlist to run instead of the schematic.
    """
    if extracted is None:
        netlist.write_views(ldo, folder)
        control = ["op", *ngspice.operating_point_lines(ldo, "op"), *ngspice.passive_lines(ldo)]
    else:
        control = ["op"]
    control += [
        "set wr_singlescale",
        "set wr_vecnames",
        "alter iinj acmag=1",
        *ngspice.sweep_control("z11"),
        "rusage everything",
    ]
    text = ngspice.deck(
        ldo, corner, f"LDO model speed at {corner.name}", {"Iload": f"dc {compare.LOAD:g}"}, control, extracted=extracted,
    )
    start = time.perf_counter()
    log = spice.run(text, folder)
    wall = time.perf_counter() - start

    # the .ac alone, which includes its own operating point
    found = AC_TIME.findall(log)
    if len(found) != 1:
        raise SystemExit(f"{folder}: expected one 'AC analysis time' in the log, found {len(found)}")
    start_hz, stop_hz, per_decade = ngspice.SWEEP
    rows = spice.sweep_points(start_hz, stop_hz, per_decade)
    frequencies = spice.read_table(folder / "z11.txt", ("frequency", "v(vout)", "v(vout)"), rows)[0]
    return log, np.asarray(frequencies), spice.number(found[0], "AC analysis time"), wall


def model_sweep(parameters, frequencies):
    coefficients = ours.coefficients(parameters)
    return responses.z11(coefficients, frequencies), responses.h_vref(coefficients, frequencies)


def timed_sweeps(parameters, frequencies, count):
    model_sweep(parameters, frequencies)
    start = time.perf_counter()
    for _ in range(count):
        model_sweep(parameters, frequencies)
    return (time.perf_counter() - start) / count


def main(argv=None):
    parser = argparse.ArgumentParser(description="model sweeps per ngspice .ac, on the schematic and the extracted netlist")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", default="build/model/speed")
    parser.add_argument("--extracted", default=str(wiring.EXTRACTED), help="flat netlist from signoff extract")
    parser.add_argument("--sweeps", type=int, default=MODEL_SWEEPS, help="model sweeps to time")
    parser.add_argument("--ac-runs", type=int, default=NGSPICE_RUNS, help="ngspice runs to time")
    args = parser.parse_args(argv)
    if args.sweeps < 1 or args.ac_runs < 1:
        parser.error("--sweeps and --ac-runs take a count of at least 1")
    if not Path(args.extracted).is_file():
        parser.error(f"{args.extracted} was not written; run signoff extract signoff/ldo18.toml ldo18")
    ldo = default()
    corner = corners.corner(args.corner)
    folder = Path(args.runs)

    # NGSPICE
    timings = {}
    for name, extracted in (("schematic", None), ("extracted", args.extracted)):
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        ac_times, wall_times = [], []
        for _ in range(args.ac_runs):
            log, frequencies, ac_time, wall = ac_run(ldo, corner, run_folder, extracted)
            ac_times.append(ac_time)
            wall_times.append(wall)
        timings[name] = (statistics.median(ac_times), statistics.median(wall_times))
        if extracted is None:
            values = spice.parse(log, ngspice.names(ldo, "op") + ngspice.passive_names(ldo))
            point = ngspice.operating_point(ldo, corner, compare.LOAD, values, "op", ngspice.capacitors(ldo, values))

    # MODEL
    # The extracted sweep times the same model with the netlist's wiring, on the schematic's devices and passives.
    passives = point.passives
    arguments = (ldo, point, passives["RF1"], passives["RF2"], passives["CC"], passives["C_VRM"])
    models = {
        "schematic": ours.parameters(*arguments, cff=passives.get("CFF", 0.0)),
        "extracted": ours.parameters(*arguments, wiring=wiring.wiring(args.extracted).values, cff=passives.get("CFF", 0.0)),
    }
    sweep_times = {name: timed_sweeps(parameters, frequencies, args.sweeps) for name, parameters in models.items()}

    start_hz, stop_hz, per_decade = ngspice.SWEEP
    print(f"grid               {len(frequencies)} points, ac dec {per_decade} {start_hz:g} {stop_hz:g}, {corner.name}, "
          f"{compare.LOAD * 1e3:g} mA")
    for name, (ac_time, wall) in timings.items():
        print(f"{name}")
        print(f"  model sweep      {sweep_times[name] * 1e6:.1f} us (coefficients, Z11 and H_VREF, mean of {args.sweeps})")
        print(f"  ngspice .ac      {ac_time * 1e3:.2f} ms (ngspice's AC analysis time, median of {args.ac_runs} runs)")
        print(f"  ngspice run      {wall * 1e3:.0f} ms (start, model library, op and .ac, median of {args.ac_runs} runs)")
    for name, (ac_time, wall) in timings.items():
        print(f"model_sweeps_per_ac.{name} = {ac_time / sweep_times[name]:.0f}")
        print(f"model_sweeps_per_run.{name} = {wall / sweep_times[name]:.0f}")


if __name__ == "__main__":
    main()
