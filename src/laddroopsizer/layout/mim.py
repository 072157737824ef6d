from dataclasses import dataclass

import gdstk

from .shapes import LayoutError, rect
from .vias import cut_array

KIND = "cap_mim_m3_1"


@dataclass(frozen=True)
class MimUnit:
    cell: gdstk.Cell
    capm: tuple  # the capacitor and its met4 top plate, (x0, y0, x1, y1)
    plate: tuple  # met3 bottom plate
    vias: int

    def place(self, parent, x, y):
        """Reference the unit in parent with its capm corner at (x, y); returns the capm and plate moved there."""
        parent.add(gdstk.Reference(self.cell, (x, y)))
        return tuple(moved(box, x, y) for box in (self.capm, self.plate))


def moved(box, x, y):
    return (round(box[0] + x, 6), round(box[1] + y, 6), round(box[2] + x, 6), round(box[3] + y, 6))


def check_size(kit, width, length):
    device = kit.device(KIND)
    for name, value, least, most in (("W", width, device.wmin, device.wmax), ("L", length, device.lmin, device.lmax)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise LayoutError(f"{KIND} {name} must be a number of um, not {value!r}")
        if value < least - 1e-9 or value > most + 1e-9:
            raise LayoutError(f"{KIND} {name} {value} um is outside the kit's {least} to {most} um")
        if not kit.on_grid(value):
            raise LayoutError(f"{KIND} {name} {value} um is off the {kit.grid} um grid")


def draw_mim(kit, width, length, name):
    """One cap_mim_m3_1 unit, W along x and L along y, with its capm corner at the origin."""
    check_size(kit, width, length)
    cell = gdstk.Cell(name)
    capm = (0.0, 0.0, width, length)
    enclosure = kit.rule("met3.capm_enclosure")
    plate = (-enclosure, -enclosure, width + enclosure, length + enclosure)
    rect(cell, kit, "met3", *plate)
    rect(cell, kit, "capm", *capm)

    # TOP PLATE
    # via3 covers the whole capm, so the top plate's own resistance never carries the current far
    inset = kit.rule("capm.via3_enclosure")
    vias = cut_array(cell, kit, "via3", inset, inset, width - inset, length - inset)
    rect(cell, kit, "met4", *capm)
    return MimUnit(cell=cell, capm=capm, plate=plate, vias=vias)
