import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kits, tools
from ..errors import LadderError
from ..layout.vias import STACK

DEVICES = ("all", "mosfet", "resistor")
SUPPLY = "VSS"
METALS = tuple(dict.fromkeys(layer for lower, _, upper in STACK for layer in (lower, upper)))
CUTS = ("licon",) + tuple(cut for _, cut, _ in STACK)


class GuardRingError(LadderError):
    pass


@dataclass(frozen=True)
class Verdict:
    kind: str  # "gate" or "resistor"
    box: tuple  # (x0, y0, x1, y1) in um
    closed: bool  # inside the hole of a closed p-tap ring
    tied: bool  # one of those rings reaches the VSS label

    @property
    def passed(self):
        return self.closed and self.tied

    def line(self):
        where = "{} ({:.3f}, {:.3f} to {:.3f}, {:.3f}) um".format(self.kind, *self.box)
        if not self.closed:
            return f"{where}: FAIL, not inside a closed p-tap ring"
        if not self.tied:
            return f"{where}: FAIL, its p-tap ring is not tied to {SUPPLY}"
        return f"{where}: inside a closed p-tap ring on {SUPPLY}"


@dataclass(frozen=True)
class Result:
    cell: str
    verdicts: tuple

    @property
    def passed(self):
        return bool(self.verdicts) and all(verdict.passed for verdict in self.verdicts)

    def lines(self):
        return [verdict.line() for verdict in self.verdicts] + ["PASS" if self.passed else "FAIL"]


class Flat:
    """The cell and everything below it, one merged region per kit layer."""

    def __init__(self, gds_path, cell, kit):
        self.db = tools.require_module("klayout.db")
        self.kit = kit
        path = Path(gds_path)
        if not path.is_file():
            raise GuardRingError(f"no GDS file at {path}")
        self.layout = self.db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise GuardRingError(f"{path} cannot be read as a layout: {error}") from None
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise GuardRingError(f"{path} has no cell {cell}")

    def index(self, name):
        return self.layout.find_layer(*self.kit.layer(name))

    def region(self, name):
        index = self.index(name)
        if index is None:
            return self.db.Region()
        return self.db.Region(self.top.begin_shapes_rec(index)).merged()

    def supply_labels(self):
        """VSS texts of the top cell by metal, from its label, pin or drawing layer."""
        found = {}
        for metal in METALS:
            texts = self.db.Texts()
            for name in (metal, f"{metal}_label", f"{metal}_pin"):
                index = self.index(name)
                if index is None:
                    continue
                for shape in self.top.shapes(index).each():
                    if shape.is_text() and shape.text_string == SUPPLY:
                        texts.insert(shape.text)
            if not texts.is_empty():
                found[metal] = texts
        return found


# DEVICES

def find_devices(flat, devices):
    if devices not in DEVICES:
        raise GuardRingError(f"devices is one of {', '.join(DEVICES)}, not {devices!r}")
    poly = flat.region("poly")
    found = []
    if devices in ("all", "mosfet"):
        found += [("gate", polygon) for polygon in (poly & flat.region("diff")).each()]
    if devices in ("all", "resistor"):
        # urpm is read beside the body marker so that a unit drawn with only one of them is still found
        marker = flat.region("poly_res") + flat.region("urpm")
        found += [("resistor", polygon) for polygon in (poly & marker).each()]
    return found


# RINGS

def reached_metal(flat, metals, cuts, ring):
    """Metal joined to the ring's tap through licon, then up and down the via stack."""
    reached = {name: flat.db.Region() for name in METALS}
    reached["li"] = metals["li"].interacting(cuts["licon"].interacting(ring))
    while True:
        before = [region.count() for region in reached.values()]
        for lower, cut, upper in STACK:
            joined = cuts[cut].interacting(reached[lower]) + cuts[cut].interacting(reached[upper])
            for metal in (lower, upper):
                reached[metal] = (reached[metal] + metals[metal].interacting(joined)).merged()
        if [region.count() for region in reached.values()] == before:
            return reached


def closed_rings(flat):
    """(holes, tied) of every closed p-tap ring, the tap under psdm and outside every n-well."""
    labels = flat.supply_labels()
    if not labels:
        raise GuardRingError(f"cell {flat.top.name} has no {SUPPLY} label on a metal layer")
    ptap = (flat.region("tap") & flat.region("psdm")) - flat.region("nwell")
    metals = {name: flat.region(name) for name in METALS}
    cuts = {name: flat.region(name) for name in CUTS}

    found = []
    for polygon in ptap.each():
        ring = flat.db.Region(polygon)
        holes = ring.holes()
        if holes.is_empty():
            continue
        reached = reached_metal(flat, metals, cuts, ring)
        tied = any(not reached[metal].interacting(texts).is_empty() for metal, texts in labels.items())
        found.append((holes, tied))
    return found


# CHECK

def check(gds_path, cell, devices="all", kit="sky130"):
    """Every device of the cell against the closed p-tap rings around it and their tie to VSS."""
    flat = Flat(gds_path, cell, kits.load(kit))
    found = find_devices(flat, devices)
    if not found:
        raise GuardRingError(f"cell {cell} has no device of the kind '{devices}'")
    rings = closed_rings(flat)

    verdicts = []
    for kind, polygon in found:
        device = flat.db.Region(polygon)
        around = [tied for holes, tied in rings if not device.inside(holes).is_empty()]
        box = polygon.bbox().to_dtype(flat.layout.dbu)
        verdicts.append(Verdict(kind=kind, box=(box.left, box.bottom, box.right, box.top),
                                closed=bool(around), tied=any(around)))
    verdicts.sort(key=lambda verdict: (verdict.kind, verdict.box))
    return Result(cell=cell, verdicts=tuple(verdicts))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m laddroopsizer.checks.guard_ring",
                                     description="every device of a cell inside a closed p-tap ring tied to VSS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--devices", choices=DEVICES, default="all")
    parser.add_argument("--kit", default="sky130")

    # a check that cannot run is a failure, never a pass, and argparse would exit 2 on its own
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        if stop.code == 0:
            raise
        print("FAIL")
        return 1
    try:
        result = check(args.gds, args.cell, args.devices, args.kit)
    except LadderError as error:
        print(f"guard ring: {error}")
        print("FAIL")
        return 1
    print("\n".join(result.lines()))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
