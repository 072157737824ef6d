import argparse
import sys

from . import netlist, tools
from .block import starting_design
from .errors import LadderError


def build_netlists(args):
    for path in netlist.write_views(starting_design(args.kit), args.views):
        print(f"wrote {path}")


def build_layouts(args):
    tools.require_module("gdstk")
    from . import layout, lef
    ldo = starting_design(args.kit)
    for path in layout.write_gds(ldo, args.gds):
        print(f"wrote {path}")
    for path in lef.write_lefs(ldo, args.gds, args.views):
        print(f"wrote {path}")


def check_tools(args):
    for program, path in tools.require_programs().items():
        print(f"{program}: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="laddroopsizer")
    parser.add_argument("--kit", default="sky130")
    commands = parser.add_subparsers(dest="command", required=True)

    netlists = commands.add_parser("netlists", help="write the SPICE views")
    netlists.add_argument("--views", default="build/views")
    netlists.set_defaults(run=build_netlists)

    layouts = commands.add_parser("layouts", help="write the GDS and LEF views")
    layouts.add_argument("--gds", default="build/gds")
    layouts.add_argument("--views", default="build/views")
    layouts.set_defaults(run=build_layouts)

    programs = commands.add_parser("tools", help="check that the sign-off tools are installed")
    programs.set_defaults(run=check_tools)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except LadderError as error:
        print(f"laddroopsizer: {error}", file=sys.stderr)
        return 2
    return 0
