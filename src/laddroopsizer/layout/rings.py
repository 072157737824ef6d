import math
from dataclasses import dataclass

from .shapes import LayoutError, rect, snap

IMPLANT = {"p": "psdm", "n": "nsdm"}


@dataclass(frozen=True)
class Ring:
    polarity: str  # "p" ties the substrate, "n" an nwell
    outer: tuple  # outer edge of the tap, (x0, y0, x1, y1)
    width: float
    thick_oxide: bool
    extent: tuple  # bounding box of every layer drawn

    @property
    def inner(self):
        return grow(self.outer, -self.width)

    @property
    def sides(self):
        """Bottom, top, left and right bands, the same on tap, li and met1."""
        x0, y0, x1, y1 = self.outer
        w = self.width
        return (
            (x0, y0, x1, y0 + w),
            (x0, y1 - w, x1, y1),
            (x0, y0 + w, x0 + w, y1 - w),
            (x1 - w, y0 + w, x1, y1 - w),
        )


def grow(box, distance):
    x0, y0, x1, y1 = box
    return tuple(round(value, 6) for value in (x0 - distance, y0 - distance, x1 + distance, y1 + distance))


def band(cell, kit, layer, outer, inner):
    ox0, oy0, ox1, oy1 = outer
    ix0, iy0, ix1, iy1 = inner
    rect(cell, kit, layer, ox0, oy0, ox1, iy0)
    rect(cell, kit, layer, ox0, iy1, ox1, oy1)
    rect(cell, kit, layer, ox0, iy0, ix0, iy1)
    rect(cell, kit, layer, ix1, iy0, ox1, iy1)


def ring_width(kit):
    """Narrowest band that holds a licon and an mcon with their enclosures."""
    tap = kit.rule("licon.size") + 2 * kit.rule("tap.licon_enclosure")
    metal = kit.rule("mcon.size") + 2 * kit.rule("met1.mcon_enclosure")
    return even(kit, max(tap, metal))


def even(kit, value):
    # an even number of grid steps keeps the centre line on the grid
    steps = math.ceil(round(value / kit.grid, 6))
    steps += steps % 2
    return round(steps * kit.grid, 6)


def minimum_opening(kit):
    return 2 * kit.rule("implant.tap_enclosure") + kit.rule("implant.space")


def loop_cuts(kit, corners, size, space):
    """Cut centres along a closed loop of corner points, evenly spread."""
    pitch = size + space + kit.grid
    centres = []
    for index, (xa, ya) in enumerate(corners):
        xb, yb = corners[(index + 1) % len(corners)]
        length = abs(xb - xa) + abs(yb - ya)
        count = max(1, int(length // pitch))
        for step in range(count):
            fraction = step / count
            centres.append((snap(kit, xa + (xb - xa) * fraction), snap(kit, ya + (yb - ya) * fraction)))
    return centres


def cuts(cell, kit, layer, centres, size):
    half = size / 2
    for x, y in centres:
        rect(cell, kit, layer, x - half, y - half, x + half, y + half)


def planned_ring(kit, polarity, outer, width=None, thick_oxide=True):
    """The Ring that tap_ring draws for these arguments, with its checks and without drawing."""
    if polarity not in IMPLANT:
        raise LayoutError(f"a tap ring is 'p' or 'n', not {polarity!r}")
    width = ring_width(kit) if width is None else width
    if width < ring_width(kit) - 1e-9 or not kit.on_grid(width / 2):
        raise LayoutError(f"ring width {width} um must be at least {ring_width(kit)} um and an even number of grid steps")
    outer = tuple(snap(kit, value) for value in outer)
    x0, y0, x1, y1 = outer
    opening = min(x1 - x0, y1 - y0) - 2 * width
    if opening < minimum_opening(kit) - 1e-9:
        raise LayoutError(f"ring {x1 - x0:g} x {y1 - y0:g} um leaves an opening of {opening:g} um, "
                          f"below {minimum_opening(kit):g} um")
    extent = grow(outer, kit.rule("implant.tap_enclosure"))
    if polarity == "n":
        extent = well(kit, outer, thick_oxide)
    if thick_oxide:
        extent = grow(outer, max(kit.rule("hvi.tap_enclosure"), extent[2] - outer[2]))
    return Ring(polarity=polarity, outer=outer, width=width, thick_oxide=thick_oxide, extent=extent)


def well(kit, outer, thick_oxide):
    rule = "nwell.hv_ntap_enclosure" if thick_oxide else "nwell.ntap_enclosure"
    return grow(outer, kit.rule(rule))


def draw_ring(cell, kit, ring):
    """Draw a planned Ring into cell."""
    outer, inner = ring.outer, ring.inner

    # TAP, LI AND MET1
    for layer in ("tap", "li", "met1"):
        band(cell, kit, layer, outer, inner)

    # CONTACTS
    middle = grow(outer, -ring.width / 2)
    corners = [(middle[0], middle[1]), (middle[2], middle[1]), (middle[2], middle[3]), (middle[0], middle[3])]
    licon = kit.rule("licon.size")
    mcon = kit.rule("mcon.size")
    cuts(cell, kit, "licon", loop_cuts(kit, corners, licon, kit.rule("licon.space")), licon)
    cuts(cell, kit, "mcon", loop_cuts(kit, corners, mcon, kit.rule("mcon.space")), mcon)

    # IMPLANT
    enclosure = kit.rule("implant.tap_enclosure")
    band(cell, kit, IMPLANT[ring.polarity], grow(outer, enclosure), grow(inner, -enclosure))

    # WELL
    if ring.polarity == "n":
        rect(cell, kit, "nwell", *well(kit, outer, ring.thick_oxide))

    # THICK OXIDE
    # The HVI covers the whole ring and its opening, so the 5 V devices inside merge with it.
    if ring.thick_oxide:
        rect(cell, kit, "hvi", *ring.extent)
    return ring


def tap_ring(cell, kit, polarity, outer, width=None, thick_oxide=True):
    """A closed tap ring whose tap has the outer edge given, contacted up to met1 all round."""
    return draw_ring(cell, kit, planned_ring(kit, polarity, outer, width, thick_oxide))
