import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from . import benches, corners, designs, loop, pending
from .errors import LadderError
from .magic import ExtractError, capacitance
from .optimise import targets

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT = (30.0, 30.0)  # um, w and l of the unit whose overlap was measured
PLATES = {"CC": ("vout", "gate"), "C_VRM": ("vout", "vss"), "CFF": ("vfb", "vsense")}  # top and bottom plate

# Magic's met4-to-met3 capacitance between the plates of one lone unit, which it writes beside the MIM
# device although capm lies between the two metals. From studies/bounds/bounds.py mim (doc/optimiser.rst).
OVERLAP = 76.87e-15  # F per unit


@dataclass(frozen=True)
class Removal:
    array: str
    units: int
    element: str  # the C element between the array's plates
    before: float  # F
    after: float  # F


def design_units(ldo):
    return {
        "CC": ldo.cc.units if ldo.cc is not None else 0,
        "C_VRM": ldo.decap.units if ldo.decap is not None else 0,
        "CFF": ldo.cff.units if ldo.cff is not None else 0,
    }


def array_of(first, second):
    pair = {first.lower(), second.lower()}
    for array, plates in PLATES.items():
        if pair == set(plates):
            return array
    return None


def mim_units(lines, path):
    """{array: units} of the MIM devices in the netlist's lines, each of the measured unit size."""
    counts = dict.fromkeys(PLATES, 0)
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "xX" or MIM not in line.lower():
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) != 3 or positional[2].lower() != MIM:
            raise ExtractError(f"{path}:{number}: a MIM unit needs two nets and its model, not {' '.join(words[1:])!r}")
        sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        try:
            size = (float(sizes["w"]), float(sizes["l"]))
        except (KeyError, ValueError):
            raise ExtractError(f"{path}:{number}: a MIM unit needs plain numbers for w and l, not {line.strip()!r}") from None
        if size != UNIT:
            raise ExtractError(f"{path}:{number}: a {size[0]:g} x {size[1]:g} um MIM unit, and the overlap is measured "
                               f"for {UNIT[0]:g} x {UNIT[1]:g} um only")
        array = array_of(*positional[:2])
        if array is None:
            raise ExtractError(f"{path}:{number}: a MIM unit from {positional[0]} to {positional[1]} is none of "
                               f"{', '.join(PLATES)}")
        counts[array] += 1
    return counts


def c_elements(lines, path):
    """{line index: (name, first net, second net, F)} of every C element."""
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ExtractError(f"{path}:{index + 1}: a capacitor needs two nets and a value, not {line.strip()!r}")
        try:
            value = capacitance(words[3])
        except ExtractError as error:
            raise ExtractError(f"{path}:{index + 1}: {error}") from None
        found[index] = (words[0], words[1], words[2], value)
    return found


def scaled_copy(source, ldo, destination, overlap=OVERLAP):
    """Write SOURCE to DESTINATION with OVERLAP per MIM unit taken off the C element between each array's plates.

    The MIM devices themselves are left at their drawn size, which is what Magic writes for them.
    """
    source, destination = Path(source), Path(destination)
    if not source.is_file():
        raise ExtractError(f"{source} is missing; run signoff extract signoff/ldo18.toml {ldo.name} first")
    lines = source.read_text().splitlines()
    found = mim_units(lines, source)
    expected = design_units(ldo)
    if found != expected:
        given = ", ".join(f"{array} {count}" for array, count in found.items())
        wanted = ", ".join(f"{array} {count}" for array, count in expected.items())
        raise ExtractError(f"{source} holds MIM units {given}, and the design has {wanted}")

    elements = c_elements(lines, source)
    removals = []
    for array, units in found.items():
        if not units:
            continue
        between = [index for index, (_, first, second, _) in elements.items() if array_of(first, second) == array]
        if len(between) != 1:
            top, bottom = PLATES[array]
            raise ExtractError(f"{source} holds {len(between)} C elements between {top} and {bottom}, expected one")
        index = between[0]
        name, first, second, value = elements[index]
        removed = units * overlap
        if value < removed:
            raise ExtractError(f"{source}:{index + 1}: {name} is {value * 1e15:.2f} fF, less than the "
                               f"{removed * 1e15:.2f} fF of overlap under {units} {array} units")
        lines[index] = f"{name} {first} {second} {value - removed:.6g}"
        removals.append(Removal(array, units, name, value, value - removed))

    header = (f"* Generated by laddroopsizer.extraction from {source}, with {overlap * 1e15:g} fF of Magic's "
              f"met4-to-met3 overlap per MIM unit removed")
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text("\n".join([header, *lines]) + "\n")
    return removals


# A ROW ON BOTH NETLISTS

def figure(target, corner, cells, folder, parameters):
    """The row's figure from one run of its bench."""
    name = target.figure.split(".", 1)[1]
    if target.bench == "loop":
        benches.run(target.bench, corner, cells, folder, [], parameters)
        return loop.phase_margin(*loop.read_loop_gain(Path(folder) / loop.TABLE))[0]
    return benches.run(target.bench, corner, cells, folder, [name], parameters)[1][name]


def key(row, corner, vdd):
    return f"own:extraction:{row}:{corner}:{vdd:g}"


def run_row(row, corner_name, vdd, ldo, source, folder, parameters=None):
    """The row's figure on the extracted netlist as it is and with the overlap removed, as (as is, scaled, target)."""
    found = targets.rows()
    if row not in found:
        raise LadderError(f"no row {row} in the sign-off configuration")
    target = found[row]
    if target.samples:
        raise LadderError(f"{row} is a mismatch row, which this runs only at the corners")
    corner = replace(corners.corner(corner_name), vdd=vdd)
    folder = Path(folder)
    scaled = folder / f"{ldo.name}.spice"
    removals = scaled_copy(source, ldo, scaled)
    values = {"vdd": vdd, **(parameters or {})}
    as_is = figure(target, corner, [source], folder / "extracted", values)
    less = figure(target, corner, [scaled], folder / "scaled", values)
    return as_is, less, target, removals


def limits(target):
    words = []
    if target.minimum is not None:
        words.append(f"at least {target.minimum:g}")
    if target.maximum is not None:
        words.append(f"at most {target.maximum:g}")
    return " and ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m laddroopsizer.extraction",
        description="run a sign-off row on the extracted netlist with and without Magic's overlap under the MIM units",
    )
    parser.add_argument("row", help="a row of signoff/ldo18.toml or its limits, for example B4_droop")
    parser.add_argument("corner")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--at", nargs="*", default=[], metavar="NAME=VALUE", help="other parameters of the bench")
    parser.add_argument("--design", help="the design point that was extracted, the default design by default")
    parser.add_argument("--extracted", default=str(benches.EXTRACTED / "ldo18.spice"))
    parser.add_argument("--runs", default="build/extraction")
    args = parser.parse_args(argv)
    try:
        wrong = [item for item in args.at if "=" not in item]
        if wrong:
            raise LadderError(f"--at takes NAME=VALUE, not {wrong[0]!r}")
        parameters = dict(item.split("=", 1) for item in args.at)
        ldo = designs.read(args.design) if args.design else designs.default()
        folder = Path(args.runs) / f"{args.row}_{args.corner}_{args.vdd:g}"
        as_is, less, target, removals = run_row(args.row, args.corner, args.vdd, ldo, args.extracted, folder, parameters)
        for removal in removals:
            print(f"{removal.array}: {removal.units} units, {removal.element} {removal.before * 1e15:.2f} fF to "
                  f"{removal.after * 1e15:.2f} fF")
        print(f"{args.row} at {args.corner}, VIN {args.vdd:g} V: {as_is:.6g} extracted, {less:.6g} with the overlap removed")
        item = key(args.row, args.corner, args.vdd)
        text = f"{less:.6g} against {limits(target)}, {as_is:.6g} as extracted"
        verdict = pending.judge(item, target.margin(less) >= 0, text, pending.read())
        print(f"{item}: {verdict}: {text}")
    except pending.PendingError as error:
        print(f"laddroopsizer.extraction: {error}", file=sys.stderr)
        return 1
    except LadderError as error:
        print(f"laddroopsizer.extraction: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
