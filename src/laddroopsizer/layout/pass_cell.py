import gdstk

from .mosfet import draw_mosfet, tap_space
from .shapes import LayoutError, label, rect, shift
from .vias import cut_array

# VIN and VOUT carry the 5 mA load. Their met2 is sized for 0.5 mA per um of width, below the
# 0.65 mA/um commonly estimated for sky130 met1 and met2, for which the foundry gives no figure.
LOAD_CURRENT = 5e-3  # A
DENSITY = 0.5e-3  # A per um of met2 width
STRIPE = 2.0  # um, height of each VIN and VOUT stripe over the array
GATE_BUS = 1.0  # um
GAP = 0.3  # um between met2 of different nets, above the wide-metal spacing


def stripes(kit, bottom, top, height):
    """Rows (y0, y1) of one height and GAP apart, an odd count centred between bottom and top."""
    count = int((top - bottom + GAP) // (height + GAP))
    count -= 1 - count % 2
    if count < 1:
        raise LayoutError(f"no {height} um stripe fits in {top - bottom:.3f} um")
    start = bottom + round((top - bottom - count * height - (count - 1) * GAP) / 2 / kit.grid) * kit.grid
    bottoms = [round(start + index * (height + GAP), 6) for index in range(count)]
    return [(bottom, round(bottom + height, 6)) for bottom in bottoms]


def vias_between(cell, kit, column, strip):
    """via1 where a met1 column crosses a met2 strip, if the crossing holds one."""
    x0, x1 = column[0] + kit.rule("met1.via1_enclosure"), column[2] - kit.rule("met1.via1_enclosure")
    inset = max(kit.rule("met1.via1_enclosure_end"), kit.rule("met2.via1_enclosure_end"))
    y0, y1 = max(column[1], strip[1]) + inset, min(column[3], strip[3]) - inset
    if y1 - y0 < kit.rule("via1.size") - 1e-9:
        return 0
    return cut_array(cell, kit, "via1", x0, y0, x1, y1)


def draw_pass(ldo, kit):
    """The pass device as one finger array of its instances, tap columns between them, with met2 ports."""
    device = ldo.pass_device
    name = f"{ldo.name}_pass"
    top = gdstk.Cell(name)

    # FINGER ARRAY
    # A tap column between instances keeps every finger within the 15 um latch-up reach of an n-tap,
    # which taps at the ends of 50 um fingers would not.
    options = {"finger_width": device.finger_width, "length": device.l, "fingers": device.nf}
    inner = draw_mosfet(kit, device.kind, taps=("left",), name=f"{name}_unit", **options)
    last = draw_mosfet(kit, device.kind, taps=("left", "right"), name=f"{name}_unit_end", **options)
    terminals = {"source": [], "drain": [], "gate": [], "body": []}
    x = 0.0
    for index in range(device.mult):
        unit = last if index == device.mult - 1 else inner
        for net, boxes in unit.place(top, x, 0).items():
            terminals[net] += boxes
        x = round(x + unit.active[2] + tap_space(kit, kit.device(device.kind).polarity), 6)
    inputs = terminals["source"] + terminals["body"]
    outputs = terminals["drain"]
    columns = inputs + outputs

    # VIN AND VOUT
    rows = stripes(kit, min(box[1] for box in columns), max(box[3] for box in columns), STRIPE)
    feeding = (len(rows) + 1) // 2
    if STRIPE * feeding * DENSITY < LOAD_CURRENT or STRIPE * (feeding - 1) * DENSITY < LOAD_CURRENT:
        raise LayoutError(f"{len(rows)} stripes of {STRIPE} um carry less than {LOAD_CURRENT * 1e3:g} mA")
    trunk = round(LOAD_CURRENT / DENSITY, 6)
    left = min(box[0] for box in columns) - GAP
    right = max(box[2] for box in columns) + GAP
    bus_y0 = max(rows[-1][1] + GAP, min(strap[1] for strap in terminals["gate"]))
    bus_y1 = bus_y0 + GATE_BUS
    vin = (left - trunk, rows[0][0], left, bus_y1)
    vout = (right, rows[0][0], right + trunk, bus_y1)
    rect(top, kit, "met2", *vin)
    rect(top, kit, "met2", *vout)
    joined = dict.fromkeys(columns + terminals["gate"], 0)
    for index, (y0, y1) in enumerate(rows):
        if index % 2 == 0:
            strip = (vin[0], y0, right - GAP, y1)
            fed = inputs
        else:
            strip = (left + GAP, y0, vout[2], y1)
            fed = outputs
        rect(top, kit, "met2", *strip)
        for column in fed:
            joined[column] += vias_between(top, kit, column, strip)

    # GATE
    bus = (left + GAP, bus_y0, right - GAP, bus_y1)
    rect(top, kit, "met2", *bus)
    for strap in terminals["gate"]:
        riser = (strap[0], strap[1], strap[2], bus_y1)
        rect(top, kit, "met1", *riser)
        joined[strap] += vias_between(top, kit, riser, bus)
    if not all(joined.values()):
        raise LayoutError(f"{name}: a source, drain, tap or gate strap has no via1 to its met2")

    # PORTS
    for port, box in (("VIN", vin), ("VOUT", vout), ("GATE", bus)):
        rect(top, kit, "met2_pin", *box)
        label(top, kit, "met2_label", port, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    (x0, y0), _ = top.bounding_box()
    shift(top, -x0, -y0)
    return top
