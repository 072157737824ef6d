import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from . import benches, loop, spec
from .corners import Corner, CornerError
from .paths import CONFIG

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = {"cold": -40.0, "hot": 125.0}  # C, the ends of the specification's corners
PASSIVES = ("low", "nom", "high")  # res and cap together, as the kit pairs them
SUPPLIES = (2.4, 3.6)  # V
NAME = re.compile(r"^([a-z]+)_([a-z]+)_([a-z]+)$")

# Crossings where a row missed in the sweep of studies/crossings/sweep.py on the extracted block of
# designs/optimised.toml, held on the extracted default design in tests/test_crossings.py. A kept crossing stays
# once it is met. R1 and R2 missed at every crossing, as at every corner, and stand in signoff/pending as rows of
# the specification.
KEPT = (
    *[("B5_psrr_10k", f"{process}_hot_high", vdd) for process in PROCESSES for vdd in SUPPLIES],
    ("B4_droop", "ss_hot_low", 3.6),
    *[("U3_startup_no_load_peak", crossing, vdd)
      for crossing in ("fs_cold_high", "fs_hot_high", "ff_hot_high", "tt_hot_high", "fs_hot_nom", "ss_hot_high",
                       "ff_hot_nom")
      for vdd in SUPPLIES],
)


class CrossingError(CornerError):
    pass


@dataclass(frozen=True)
class Run:
    """One run of a bench deck at a crossing, supply and set of deck parameters."""
    bench: str
    crossing: str
    vdd: float
    parameters: tuple  # (name, text) pairs, sorted, the deck's defaults filled in

    @property
    def folder(self):
        given = "_".join(f"{name}-{value}" for name, value in self.parameters)
        return f"{self.bench}/{self.crossing}_{self.vdd:g}" + (f"_{given}" if given else "")


@dataclass(frozen=True)
class Figure:
    row: spec.Row
    run: Run
    value: float

    @property
    def margin(self):
        """Distance inside the nearer bound, negative for a miss; None for a row without a bound."""
        margins = []
        if self.row.minimum is not None:
            margins.append(self.value - self.row.minimum)
        if self.row.maximum is not None:
            margins.append(self.row.maximum - self.value)
        return min(margins) if margins else None


def name(process, temperature, passives):
    return f"{process}_{temperature}_{passives}"


def corner(crossing, vdd):
    """The corner of a crossing name such as ff_hot_high, at VDD."""
    match = NAME.match(crossing)
    if match is None:
        raise CrossingError(f"a crossing is PROCESS_TEMPERATURE_PASSIVES, such as ff_hot_high, not {crossing!r}")
    process, temperature, passives = match.groups()
    if process not in PROCESSES:
        raise CrossingError(f"crossing {crossing}: the process is one of {', '.join(PROCESSES)}, not {process}")
    if temperature not in TEMPERATURES:
        raise CrossingError(f"crossing {crossing}: the temperature is one of {', '.join(TEMPERATURES)}, "
                            f"not {temperature}")
    if passives not in PASSIVES:
        raise CrossingError(f"crossing {crossing}: the passives are one of {', '.join(PASSIVES)}, not {passives}")
    if vdd not in SUPPLIES:
        raise CrossingError(f"crossing {crossing}: VIN is one of {', '.join(f'{each:g}' for each in SUPPLIES)} V, "
                            f"not {vdd!r}")
    return Corner(crossing, process, vdd, TEMPERATURES[temperature], passives, passives)


def grid():
    return [name(*each) for each in itertools.product(PROCESSES, TEMPERATURES, PASSIVES)]


def rows(specification):
    """The rows that a crossing can judge: every row with a bench deck, outside the mismatch runs."""
    found = []
    for row in specification.rows.values():
        if row.samples or specification.benches.get(row.bench) is None:
            continue
        found.append(row)
    return found


def conditions(row):
    """Every combination of a row's deck conditions, VIN apart, as {name: value}."""
    named = [(key, values) for key, values in row.at if key != "vdd"]
    keys = [key for key, _ in named]
    return [dict(zip(keys, values)) for values in itertools.product(*(values for _, values in named))]


def plan(specification, crossings, supplies=SUPPLIES, names=None):
    """{Run: [rows read from it]} for ROWS (every row by default) at each crossing and supply.

    A row without a VIN condition runs at both supplies here, where the corners run it at their own VIN.
    """
    chosen = rows(specification)
    if names is not None:
        unknown = sorted(set(names) - {row.name for row in chosen})
        if unknown:
            raise CrossingError(f"no row {unknown[0]} with a bench deck in the specification")
        chosen = [row for row in chosen if row.name in names]
    runs = {}
    for row in chosen:
        defaults = specification.defaults(row.bench)
        for crossing, vdd, given in itertools.product(crossings, supplies, conditions(row)):
            corner(crossing, vdd)
            parameters = {**defaults, **{key: spec.text(value) for key, value in given.items()}}
            run = Run(row.bench, crossing, vdd, tuple(sorted(parameters.items())))
            runs.setdefault(run, []).append(row)
    return runs


def measure(run, read, folder, cells):
    """{row name: figure} of one run, each read from the bench's printout or the loop table."""
    missing = [str(cell) for cell in cells if not Path(cell).is_file()]
    if missing:
        raise CrossingError(f"{run.folder}: netlist {missing[0]} is missing")
    folder = Path(folder) / run.folder
    printed = sorted({row.figure.split(".", 1)[1] for row in read} - {"pm_deg"})
    _, values = benches.run(run.bench, corner(run.crossing, run.vdd), cells, folder, printed,
                            {"vdd": run.vdd, **dict(run.parameters)})
    if any(row.figure.endswith(".pm_deg") for row in read):
        values["pm_deg"] = loop.phase_margin(*loop.read_loop_gain(folder / loop.TABLE))[0]
    return [Figure(row, run, values[row.figure.split(".", 1)[1]]) for row in read]


def worst(figures):
    """The figure of least margin among those with a bound, the first of equals; None when none has one."""
    bounded = [figure for figure in figures if figure.margin is not None]
    return min(bounded, key=lambda figure: figure.margin) if bounded else None


def key(row, crossing, vdd):
    return f"own:crossings:{row}:{crossing}:{vdd:g}"


def kept_runs(specification=None):
    """{Run: [rows]} of the kept crossings."""
    specification = specification or spec.read(CONFIG)
    runs = {}
    for row_name, crossing, vdd in KEPT:
        for run, read in plan(specification, [crossing], (vdd,), [row_name]).items():
            runs.setdefault(run, []).extend(read)
    return runs
