import gdstk

from .resistor import draw_resistor
from .rings import grow, ring_width, tap_ring
from .shapes import LayoutError, label, rect, shift, snap

ROLES = ("D", "B", "A", "B", "B", "A", "B", "D")  # A an RF1 unit, B an RF2 unit, D a dummy on VSS
UNITS = {"A": 2, "B": 4}

# SERIES CHAIN
# links (unit, end, unit, end) by position in ROLES, where only neighbours meet at the top ends
RF1_LINKS = ((2, "bottom", 5, "bottom"),)
RF2_LINKS = ((5, "top", 6, "top"), (6, "bottom", 4, "bottom"), (4, "top", 3, "top"), (3, "bottom", 1, "bottom"),
             (1, "top", 0, "top"))  # RF2 meets VSS at the dummy
PORTS = {"VSENSE": 2, "VFB": 5}  # top end of the unit


def check_units(divider):
    counts = {"A": divider.upper.units, "B": divider.lower.units}
    if counts != UNITS:
        raise LayoutError(f"the divider cell draws RF1 of {UNITS['A']} units and RF2 of {UNITS['B']}, "
                          f"not {counts['A']} and {counts['B']}")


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

    # ROW
    resistor = draw_resistor(kit, unit.kind, unit.w, unit.l, name=f"{name}_unit")
    pitch = round(resistor.width + kit.rule("poly_res.space"), 6)
    ends = [resistor.place(top, index * pitch, 0.0) for index in range(len(ROLES))]
    poly = resistor.poly
    row = (poly[0], poly[1], poly[2] + (len(ROLES) - 1) * pitch, poly[3])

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
    tracks = {"B": near, "A": snap(kit, near + wire + kit.rule("met2.space"))}  # met2 runs over the bottom heads

    def via1(x, y):
        rect(top, kit, "via1", x - via / 2, y - via / 2, x + via / 2, y + via / 2)

    def run(y, x0, x1):
        for x in (x0, x1):
            via1(x, y)
        rect(top, kit, "met2", min(x0, x1) - reach, y - wire / 2, max(x0, x1) + reach, y + wire / 2)

    # SERIES LINKS
    # neighbours join on met1 across the gap at the heads' outer ends, others on a met2 run of their resistor
    for first, first_end, second, second_end in RF1_LINKS + RF2_LINKS:
        a, b = ends[first][first_end], ends[second][second_end]
        if abs(first - second) == 1:
            y0 = a[3] - bar if first_end == "top" else a[1]
            rect(top, kit, "met1", min(a[0], b[0]), y0, max(a[2], b[2]), y0 + bar)
        else:
            run(tracks[ROLES[first]], middle(kit, a)[0], middle(kit, b)[0])

    # DUMMIES
    for box in ends[0].values():
        y = middle(kit, box)[1]
        rect(top, kit, "met1", ring.inner[0] - kit.grid, y - bar / 2, box[2], y + bar / 2)
    for box in ends[-1].values():
        y = middle(kit, box)[1]
        rect(top, kit, "met1", box[0], y - bar / 2, ring.inner[2] + kit.grid, y + bar / 2)

    # PORTS
    # VSENSE and VFB rise on met2 over the ring to the top edge
    for text, index in PORTS.items():
        box = ends[index]["top"]
        x, y = middle(kit, box)[0], snap(kit, box[3] - inset)
        via1(x, y)
        riser = (x - wire / 2, y - reach, x + wire / 2, edge[3])
        rect(top, kit, "met2", *riser)
        port(top, kit, "met2", text, riser)
    port(top, kit, "met1", "VSS", ring.sides[0])

    shift(top, -edge[0], -edge[1])
    return top
