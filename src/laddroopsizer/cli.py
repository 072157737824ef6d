import argparse
import sys
from pathlib import Path

from . import designs, magic, netlist, tools
from .errors import LadderError

EXTRACT = "build/extract"  # Magic's own extraction of the top cell
EXTRACTED = "build/extracted/ldo18.spice"  # signoff extract signoff/ldo18.toml ldo18, of the default design


def design(args):
    """The design point of --design, or the block's default."""
    if args.design is None:
        return designs.default(args.kit)
    return designs.read(args.design, args.kit)


def build_netlists(args):
    for path in netlist.write_views(design(args), args.views):
        print(f"wrote {path}")


def build_layouts(args):
    tools.require_module("gdstk")
    from . import layout, lef
    ldo = design(args)
    for path in layout.write_gds(ldo, args.gds):
        print(f"wrote {path}")
    for path in lef.write_lefs(ldo, args.gds, args.views):
        print(f"wrote {path}")
    tcl = magic.write_tcl(Path(args.views) / f"{ldo.name}_extract.tcl", ldo.name, f"{args.gds}/{ldo.name}.gds", EXTRACT)
    print(f"wrote {tcl}")


def extract(args):
    ldo = designs.default(args.kit)
    tcl = Path(args.views) / f"{ldo.name}_extract.tcl"
    if not tcl.is_file():
        raise magic.ExtractError(f"{tcl} is missing; run make build first")
    Path(EXTRACT).mkdir(parents=True, exist_ok=True)
    magic.run(tcl, Path(EXTRACT) / "magic.log")
    netlist_path = Path(EXTRACT) / f"{ldo.name}.spice"
    for net in ("VOUT", "GATE"):
        print(f"{net}: {magic.net_capacitance(netlist_path, net) * 1e15:.1f} fF of wiring")


def check_tools(args):
    for program, path in tools.require_programs().items():
        print(f"{program}: {path}")


def compare_model(args):
    from . import pending
    from .model import compare

    ldo = design(args)
    label = None if args.design is None else Path(args.design).stem
    runs = Path(args.runs) if label is None else Path(args.runs) / label
    extracted = EXTRACTED if args.extracted is None and label is None else args.extracted
    rows = pending.read()
    unlisted, stale = [], []

    def judge(items):
        for item in items:
            print("\n".join(compare.item_lines(item)))
        for item in items:
            try:
                verdict = pending.judge(item.key, item.passed, item.figure, rows)
            except pending.PendingError as error:
                if item.passed:
                    verdict = "pass, still listed in signoff/pending"
                    stale.append(str(error))
                else:
                    verdict = "MISS, not listed"
                    unlisted.append(str(error))
            print(f"{item.key}: {verdict}: {item.figure}")

    of = "" if label is None else f" of {args.design}"
    for name in args.corners:
        for load in compare.LOADS:
            point, items = compare.run_corner(ldo, name, runs, load, label)
            print(f"corner {name}, {compare.load_label(load)}, schematic{of}")
            print("\n".join(compare.point_lines(point)))
            judge(items)
            if extracted is None:
                continue

            netlist_point, found, items = compare.run_extracted(ldo, name, runs, load, extracted, point, label)
            print(f"corner {name}, {compare.load_label(load)}, extracted netlist {extracted}")
            print("\n".join(compare.extracted_lines(netlist_point, found)))
            judge(items)
    if extracted is None:
        print(f"no extracted netlist compared{of}: give --extracted with the netlist of that design")
    failures = []
    if unlisted:
        failures.append(f"{len(unlisted)} model item(s) miss without a pending row:\n" + "\n".join(unlisted))
    if stale:
        failures.append(f"{len(stale)} model item(s) pass but are still listed:\n" + "\n".join(stale))
    if failures:
        raise LadderError("\n".join(failures))


def estimate_droop(args):
    from .model import droop

    guess, step = droop.run(designs.default(args.kit), args.corner, args.runs)
    print("\n".join(droop.lines(args.corner, guess, step)))


def print_screen(args):
    from .model import screen

    ldo = design(args)
    for name in args.corners:
        print("\n".join(screen.lines(screen.screen(ldo, name, args.runs, vdd=args.vdd))))


def print_trends(args):
    from .model import trends

    studies = trends.paper_studies()
    if not args.paper_only:
        studies += trends.our_studies(designs.default(args.kit), Path(args.runs) / "trends")
    print("\n".join(trends.lines(studies)))


def optimise(args):
    from .optimise import knobs, optimiser
    from .optimise.targets import ROOM

    kind = optimiser.PeerSearch if args.peer else optimiser.ScreenedSearch
    search = kind(args.budget, args.seed, args.runs, log=lambda line: print(line, flush=True), kit=args.kit,
                  size=args.population, generations=args.generations, room={} if args.without_room else ROOM,
                  starts=args.start)
    outcome = search.run()
    print("\n".join(optimiser.summary(outcome, search.targets, search.limits)))
    history = Path(args.runs) / "history.csv"
    history.write_text(optimiser.history_csv(outcome))
    print(f"wrote {history}")
    if args.write:
        if outcome.best is None:
            raise LadderError(f"no candidate to write to {args.write}")
        command = " ".join(["python3 -m laddroopsizer optimise", f"--budget {args.budget}", f"--seed {args.seed}",
                            *(["--peer"] if args.peer else []), *(["--without-room"] if args.without_room else []),
                            *(f"--start {path}" for path in args.start), f"--population {args.population}",
                            f"--generations {args.generations}", f"--write {args.write}"])
        text = designs.dumps(knobs.design(outcome.best.knobs, args.kit),
                             f"# Generated by {command}; run it again rather than edit this file")
        Path(args.write).parent.mkdir(parents=True, exist_ok=True)
        Path(args.write).write_text(text)
        print(f"wrote {args.write}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="laddroopsizer")
    parser.add_argument("--kit", default="sky130")
    commands = parser.add_subparsers(dest="command", required=True)

    netlists = commands.add_parser("netlists", help="write the SPICE views")
    netlists.add_argument("--views", default="build/views")
    netlists.add_argument("--design", help="a design point file, the default design by default")
    netlists.set_defaults(run=build_netlists)

    layouts = commands.add_parser("layouts", help="write the GDS and LEF views")
    layouts.add_argument("--gds", default="build/gds")
    layouts.add_argument("--views", default="build/views")
    layouts.add_argument("--design", help="a design point file, the default design by default")
    layouts.set_defaults(run=build_layouts)

    extraction = commands.add_parser("extract", help="extract the top cell with the committed Magic Tcl")
    extraction.add_argument("--views", default="views")
    extraction.set_defaults(run=extract)

    programs = commands.add_parser("tools", help="check that the sign-off tools are installed")
    programs.set_defaults(run=check_tools)

    comparison = commands.add_parser(
        "compare", help="compare the model with ngspice .ac on the schematic and the extracted netlist",
    )
    comparison.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    comparison.add_argument("--runs", default="build/model")
    comparison.add_argument(
        "--extracted", help=f"flat netlist of the design, {EXTRACTED} for the default design and none for another",
    )
    comparison.add_argument("--design", help="a design point file, whose items are keyed own:model:NAME:..., designs/start.toml by default")
    comparison.set_defaults(run=compare_model)

    droop_step = commands.add_parser("droop", help="droop estimate against the schematic transient")
    droop_step.add_argument("--corner", default="tt")
    droop_step.add_argument("--runs", default="build/model")
    droop_step.set_defaults(run=estimate_droop)

    screening = commands.add_parser(
        "screen", help="the figures that the optimiser's screen reads, by row, from the model on one ngspice run a corner",
    )
    screening.add_argument("--design", help="a design point file, the default design by default")
    screening.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ss_hot", "ff_hot"])
    screening.add_argument("--vdd", type=float, help="VIN in V, each corner's own by default")
    screening.add_argument("--runs", default="build/model")
    screening.set_defaults(run=print_screen)

    trend_study = commands.add_parser("trends", help="the paper's decap and pass-device trends, model and ngspice")
    trend_study.add_argument("--runs", default="build/model")
    trend_study.add_argument("--paper-only", action="store_true", help="the paper's circuit only, no ngspice")
    trend_study.set_defaults(run=print_trends)

    search = commands.add_parser("optimise", help="the smallest drawn block that meets the target set, judged by bench runs")
    search.add_argument("--budget", type=int, default=300, help="bench runs at most")
    search.add_argument("--seed", type=int, default=1)
    search.add_argument("--peer", action="store_true", help="differential evolution on bench runs alone, no model screen")
    search.add_argument("--runs", default="build/optimise", help="folder of the runs")
    search.add_argument("--without-room", action="store_true", help="judge the rows by their own limits alone")
    search.add_argument("--start", action="append", default=[], metavar="FILE",
                        help="a design point file to start from besides the starting design and the known points")
    search.add_argument("--population", type=int, default=20, help="members of each differential evolution")
    search.add_argument("--generations", type=int, default=4, help="generations of each search on the model")
    search.add_argument("--write", help="design point file of the best candidate, such as designs/optimised.toml")
    search.set_defaults(run=optimise)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except LadderError as error:
        print(f"laddroopsizer: {error}", file=sys.stderr)
        return 2
    return 0
