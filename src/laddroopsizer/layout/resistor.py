import math
from dataclasses import dataclass, field

import gdstk

from ..devices import check_length, check_width
from ..errors import DeviceError
from .shapes import LayoutError, rect, snap
from .vias import cut_row


@dataclass(frozen=True)
class ResistorCell:
    cell: gdstk.Cell
    kind: str
    width: float
    length: float
    poly: tuple  # (x0, y0, x1, y1), heads included
    body: tuple  # the poly.res marker, which is what Magic takes as the length
    terminals: dict = field(repr=False)  # bottom, top: met1 boxes

    def place(self, parent, x, y):
        """Reference the unit in parent with its origin at (x, y); returns the terminals moved there."""
        parent.add(gdstk.Reference(self.cell, (x, y)))
        return {end: moved(box, x, y) for end, box in self.terminals.items()}


def moved(box, x, y):
    return (round(box[0] + x, 6), round(box[1] + y, 6), round(box[2] + x, 6), round(box[3] + y, 6))


def grown(box, distance):
    x0, y0, x1, y1 = box
    return (x0 - distance, y0 - distance, x1 + distance, y1 + distance)


def widened(kit, box, least):
    """The box grown about its centre to at least least wide."""
    x0, y0, x1, y1 = box
    grow = math.ceil(round(max(0.0, least - (x1 - x0)) / 2 / kit.grid, 6)) * kit.grid
    return (x0 - grow, y0, x1 + grow, y1)


def shortest(kit, device):
    """The shortest body that Magic's DRC passes: its heads run 0.08 um into the body, which must stay P+ poly.1a wide."""
    return max(device.lmin, round(kit.rule("xhrpoly.width") + 2 * kit.rule("li.licon_enclosure"), 6))


def check_size(kit, device, width, length):
    try:
        check_width(kit, device, f"{device.kind} width", width)
        check_length(kit, f"{device.kind} length", length, device.lmin, device.lmax)
    except DeviceError as error:
        raise LayoutError(str(error)) from None
    if length < shortest(kit, device) - 1e-9:
        raise LayoutError(f"{device.kind} length = {length} um is below the {shortest(kit, device)} um that the drawn unit "
                          "needs, since Magic takes 0.08 um of each end as contact and P+ poly.1a wants 0.35 um between")


def head_length(kit):
    """Poly beyond the body at each end: the resistor contact and the poly's end enclosure of it."""
    return round(contact_size(kit)[1] + kit.rule("poly.licon_enclosure_end"), 6)


def contact_size(kit):
    """Width and length of each licon at an end, as the resistor contact's li area sets them."""
    li_width = kit.rule("xpc.li_width")
    return (round(li_width - 2 * kit.rule("li.licon_enclosure"), 6), round(kit.rule("xpc.li_area") / li_width, 6))


def contact_columns(kit, width):
    """Left edges of the licons across a head, as many as fit at their least space, centred."""
    size = contact_size(kit)[0]
    space = kit.rule("xpc.licon_space")
    room = width - 2 * kit.rule("li.licon_enclosure")
    count = max(1, math.floor(round((room + space) / (size + space), 6)))
    used = count * size + (count - 1) * space
    first = math.floor(round((width - used) / 2 / kit.grid, 6)) * kit.grid
    return [snap(kit, first + index * (size + space)) for index in range(count)]


def draw_resistor(kit, kind, width, length, name=None):
    """One poly resistor unit standing along y, its heads contacted up to met1.

    The origin is the lower left corner of the poly. The poly.res marker covers exactly the body, from one
    licon to the other, so that Magic extracts the drawn length.
    """
    device = kit.device(kind)
    if device.family != "resistor":
        raise LayoutError(f"the resistor primitive draws poly resistors, not {kind}")
    check_size(kit, device, width, length)
    name = name or f"{kind}_w{width:g}_l{length:g}".replace(".", "p")
    cell = gdstk.Cell(name)

    # POLY AND BODY
    head = head_length(kit)
    licon_width, licon_length = contact_size(kit)
    poly = (0.0, 0.0, width, round(length + 2 * head, 6))
    body = (0.0, head, width, round(head + length, 6))
    rect(cell, kit, "poly", *poly)
    rect(cell, kit, "poly_res", *body)

    # CONTACTS
    # Magic takes each head as running 0.08 um into the body, which the li covers as its licon enclosure.
    # A wider head gets a row of licons, each with its own column of mcons under one met1 terminal.
    li_over = kit.rule("li.licon_enclosure")
    mcon = kit.rule("mcon.size")
    columns = contact_columns(kit, width)
    metal_width = max(kit.rule("xpc.li_width"), kit.rule("via1.size") + 2 * kit.rule("met1.via1_enclosure"))
    terminals = {}
    for end, y0 in (("bottom", body[1] - licon_length), ("top", body[3])):
        y1 = round(y0 + licon_length, 6)
        for x in columns:
            rect(cell, kit, "licon", x, y0, x + licon_width, y1)
        li = (0.0, y0 - li_over, width, y1 + li_over)
        rect(cell, kit, "li", *li)
        for x in columns:
            centre = x + licon_width / 2
            for y in cut_row(kit, "mcon", y0, y1):
                rect(cell, kit, "mcon", centre - mcon / 2, y, centre + mcon / 2, y + mcon)
        span = widened(kit, (columns[0] - li_over, li[1], columns[-1] + licon_width + li_over, li[3]), metal_width)
        metal = (snap(kit, span[0]), li[1], snap(kit, span[2]), li[3])
        rect(cell, kit, "met1", *metal)
        terminals[end] = tuple(round(value, 6) for value in metal)

    # IMPLANTS
    urpm = grown(poly, kit.rule("urpm.poly_res_enclosure"))
    rect(cell, kit, "urpm", *widened(kit, urpm, kit.rule("urpm.width")))
    rect(cell, kit, "psdm", *grown(poly, kit.rule("psdm.poly_res_enclosure")))
    rect(cell, kit, "npc", *widened(kit, grown(poly, kit.rule("npc.poly_res_enclosure")), kit.rule("npc.width")))

    return ResistorCell(cell=cell, kind=kind, width=width, length=length, poly=poly, body=body, terminals=terminals)
