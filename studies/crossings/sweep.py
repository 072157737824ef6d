"""Every row with a bench at every crossing of process, temperature and passives, on the extracted block, once."""
import argparse
import csv
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from laddroopsizer import benches, crossings, spec
from laddroopsizer.designs import default


def measure(job):
    run, read, folder, cells = job
    try:
        return crossings.measure(run, read, folder, cells), None
    except Exception as error:  # a failed run is reported as such, never dropped
        return [], f"{run.folder}: {error}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossings", nargs="*", help="crossing names, every one of the grid by default")
    parser.add_argument("--rows", nargs="*", help="row names, every row with a bench by default")
    parser.add_argument("--netlist", help="the netlist to run, the default design's extracted one by default")
    parser.add_argument("--runs", default="build/crossings", help="run folders and figures.csv")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)

    specification = spec.read()
    cells = [Path(args.netlist).resolve()] if args.netlist else benches.extracted_cells(default())
    plan = crossings.plan(specification, args.crossings or crossings.grid(), names=args.rows)
    jobs = [(run, read, Path(args.runs), cells) for run, read in plan.items()]
    print(f"{len(jobs)} runs on {cells[0]}", flush=True)

    # RUNS
    figures, failures = [], []
    with ProcessPoolExecutor(args.jobs) as pool:
        for found, failure in pool.map(measure, jobs):
            figures += found
            if failure:
                failures.append(failure)

    # FIGURES
    output = Path(args.runs) / "figures.csv"
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "crossing", "vdd", "parameters", "value", "margin", "stretch"])
        for figure in figures:
            run = figure.run
            writer.writerow([figure.row.name, run.crossing, f"{run.vdd:g}",
                             " ".join(f"{name}={value}" for name, value in run.parameters), f"{figure.value:.6g}",
                             "" if figure.margin is None else f"{figure.margin:.6g}", figure.row.stretch])

    # WORST OF EACH ROW AND EVERY MISS
    print("| Row | Limit | Worst | Where | Misses |")
    print("|---|---|---|---|---|")
    for row in crossings.rows(specification):
        if args.rows and row.name not in args.rows:
            continue
        found = [figure for figure in figures if figure.row.name == row.name]
        worst = crossings.worst(found)
        if worst is None:
            print(f"| {row.name} | none | | | |")
            continue
        limit = " to ".join(f"{bound:g}" for bound in (row.minimum, row.maximum) if bound is not None)
        misses = sum(figure.margin < 0 for figure in found)
        given = " ".join(f"{name}={value}" for name, value in worst.run.parameters)
        print(f"| {row.name} | {limit} {row.unit} | {worst.value:.5g} {row.unit} | {worst.run.crossing}, "
              f"{worst.run.vdd:g} V {given} | {misses} of {len(found)} |")
    print()
    for figure in sorted(figures, key=lambda each: (each.row.name, each.margin if each.margin is not None else 0)):
        if figure.margin is not None and figure.margin < 0 and not figure.row.stretch:
            given = " ".join(f"{name}={value}" for name, value in figure.run.parameters)
            print(f"miss {figure.row.name} {figure.run.crossing} {figure.run.vdd:g} V {given}: {figure.value:.6g}")
    for failure in failures:
        print(f"failed {failure}")
    print(f"figures in {output}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
