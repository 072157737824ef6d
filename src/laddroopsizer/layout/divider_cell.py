import math

import gdstk

from .resistor import draw_resistor
from .rings import grow, ring_width, tap_ring
from .shapes import LayoutError, label, rect, shift, snap

BLOCK = ("B", "A", "B")  # A an RF1 unit, B an RF2 unit, each block centred on its A
OTHER = {"top": "bottom", "bottom": "top"}


def roles(blocks):
    """The row: a dummy on VSS (D), the blocks, a dummy."""
    return ("D",) + BLOCK * blocks + ("D",)


def chain(blocks):
    """Links (unit, end, unit, end) by position in the row, and the end (unit, end) of VSENSE and of VFB.

    RF1 runs through the A units from VSENSE at the top of the first, so VFB is at the top of the last for an even
    count and at its bottom for an odd one. RF2 goes on from VFB to its neighbour and back down the B units to the
    first dummy, so its links between neighbours lie on VFB's side and the others on the far side.
    """
    row = roles(blocks)
    units = {role: [index for index, one in enumerate(row) if one == role] for role in "AB"}
    links, end = [], "top"
    for first, second in zip(units["A"], units["A"][1:]):
        end = OTHER[end]
        links.append((first, end, second, end))
    vfb = (units["A"][-1], OTHER[end])
    end = vfb[1]
    order = units["B"][::-1] + [0]
    links.append((vfb[0], end, order[0], end))
    for first, second in zip(order, order[1:]):
        end = OTHER[end]
        links.append((first, end, second, end))
    return links, {"VSENSE": (units["A"][0], "top"), "VFB": vfb}


def check_units(divider):
    upper, lower = divider.upper.units, divider.lower.units
    if lower != 2 * upper:
        raise LayoutError(f"the divider cell draws RF1:RF2 as n:2n units in common centroid, not {upper}:{lower}")


def port(cell, kit, metal, text, box):
    rect(cell, kit, f"{metal}_pin", *box)
    label(cell, kit, f"{metal}_label", text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def middle(kit, box):
    return snap(kit, (box[0] + box[2]) / 2), snap(kit, (box[1] + box[3]) / 2)


def draw_divider(ldo, kit):
    """RF1 and RF2 as res_xhigh_po units in one common-centroid row with a dummy at each end, in a p-tap ring."""
    divider = ldo.divider
    if divider is None:
        raise LayoutError("the design has no divider to draw")
    check_units(divider)
    unit = divider.upper
    name = f"{ldo.name}_divider"
    top = gdstk.Cell(name)
    row_roles = roles(unit.units)
    links, ports = chain(unit.units)

    # ROW
    resistor = draw_resistor(kit, unit.kind, unit.w, unit.l, name=f"{name}_unit")
    pitch = round(resistor.width + kit.rule("poly_res.space"), 6)
    ends = [resistor.place(top, index * pitch, 0.0) for index in range(len(row_roles))]
    poly = resistor.poly
    row = (poly[0], poly[1], poly[2] + (len(row_roles) - 1) * pitch, poly[3])

    # the row's own implants bridge the gaps between the units' ones
    rect(top, kit, "urpm", *grow(row, kit.rule("urpm.poly_res_enclosure")))
    rect(top, kit, "npc", *grow(row, kit.rule("npc.poly_res_enclosure")))

    # GUARD RING
    # One psdm covers the ring and the row, since the 0.38 um implant space does not fit between their own.
    ring = tap_ring(top, kit, "p", grow(row, kit.rule("poly_res.space") + ring_width(kit)), thick_oxide=False)
    rect(top, kit, "psdm", *ring.extent)
    edge = ring.extent

    # WIRES
    via = kit.rule("via1.size")
    wire = via + 2 * kit.rule("met2.via1_enclosure")
    reach = via / 2 + kit.rule("met2.via1_enclosure_end")
    inset = via / 2 + kit.rule("met1.via1_enclosure_end")
    stripe = resistor.terminals["bottom"]
    bar = min(stripe[2] - stripe[0], stripe[3] - stripe[1])  # met1 bars as wide as the stripes, within a head
    near = snap(kit, stripe[1] + inset)
    far = snap(kit, resistor.terminals["top"][3] - inset)
    space = kit.rule("met2.space")

    # TRACKS
    # met2 runs over the heads, by side and by the role of the units they join; on the top heads they stay
    # clear of the port risers, which start at the heads' outer ends
    below = math.floor(round((far - reach - space - wire / 2) / kit.grid, 6)) * kit.grid
    tracks = {("bottom", "B"): near, ("bottom", "A"): snap(kit, near + wire + space),
              ("top", "B"): round(below, 6), ("top", "A"): snap(kit, below - wire - space)}

    def via1(x, y):
        rect(top, kit, "via1", x - via / 2, y - via / 2, x + via / 2, y + via / 2)

    def run(y, x0, x1):
        for x in (x0, x1):
            via1(x, y)
        rect(top, kit, "met2", min(x0, x1) - reach, y - wire / 2, max(x0, x1) + reach, y + wire / 2)

    # SERIES LINKS
    # neighbours join on met1 across the gap at the heads' outer ends, others on a met2 run of their resistor
    for first, first_end, second, second_end in links:
        a, b = ends[first][first_end], ends[second][second_end]
        if abs(first - second) == 1:
            y0 = a[3] - bar if first_end == "top" else a[1]
            rect(top, kit, "met1", min(a[0], b[0]), y0, max(a[2], b[2]), y0 + bar)
        else:
            run(tracks[(first_end, row_roles[first])], middle(kit, a)[0], middle(kit, b)[0])

    # DUMMIES
    for box in ends[0].values():
        y = middle(kit, box)[1]
        rect(top, kit, "met1", ring.inner[0] - kit.grid, y - bar / 2, box[2], y + bar / 2)
    for box in ends[-1].values():
        y = middle(kit, box)[1]
        rect(top, kit, "met1", box[0], y - bar / 2, ring.inner[2] + kit.grid, y + bar / 2)

    # PORTS
    # VSENSE and VFB rise over the ring to the top edge, on met2 from a top head and on met3 from a bottom one,
    # whose riser crosses the met2 tracks of the top heads
    for text, (index, end) in ports.items():
        box = ends[index][end]
        x = middle(kit, box)[0]
        if end == "top":
            y = far
            via1(x, y)
            riser = (x - wire / 2, y - reach, x + wire / 2, edge[3])
            rect(top, kit, "met2", *riser)
            port(top, kit, "met2", text, riser)
            continue
        y = near
        via1(x, y)
        lift = kit.rule("via2.size")
        pad = lift / 2 + kit.rule("met2.via2_enclosure_end")
        side = max(wire / 2, lift / 2 + kit.rule("met2.via2_enclosure"))
        rect(top, kit, "met2", x - side, y - max(reach, pad), x + side, y + max(reach, pad))
        rect(top, kit, "via2", x - lift / 2, y - lift / 2, x + lift / 2, y + lift / 2)
        # the riser stands over the next unit, so that it never lies over VSENSE's riser on the same unit
        width = max(kit.rule("met3.width"), lift + 2 * kit.rule("met3.via2_enclosure"))
        over = middle(kit, ends[index + 1][end])[0]
        base = y - lift / 2 - kit.rule("met3.via2_enclosure_end")
        rect(top, kit, "met3", snap(kit, x - width / 2), base, snap(kit, over + width / 2), 2 * y - base)
        riser = (snap(kit, over - width / 2), base, snap(kit, over - width / 2) + width, edge[3])
        rect(top, kit, "met3", *riser)
        port(top, kit, "met3", text, riser)
    port(top, kit, "met1", "VSS", ring.sides[0])

    shift(top, -edge[0], -edge[1])
    return top
