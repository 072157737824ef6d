import functools
import math
from dataclasses import dataclass

import gdstk

from .decap_cell import PORT as PORT_TAB
from .decap_cell import draw_decap
from .divider_cell import draw_divider
from .ota_cell import draw_ota
from .pass_cell import DENSITY, LOAD_CURRENT, draw_pass
from .rings import grow, ring_width, tap_ring
from .shapes import LayoutError, label, rect, shift, snap
from .vias import METALS, via_stack

SIGNAL = 0.5  # um, the top cell's own signal wires and their via pads
RAIL = 1.0  # um, VSS and the OTA's VIN feed, which carry microamps
SPACE = 0.5  # um, between wires of different nets in the channel
CLEARANCE = 2.0  # um, from a subcell to the shared guard ring, to its neighbour or to the decap
PASS_CLEARANCE = 3.0  # um, from the pass device's well to the shared guard ring
TRACK = 2.0  # um, between the wires that leave over the top of the guarded region
PIN = 1.0  # um, length of a pin shape along its wire
OVERLAP = 0.1  # um, of a wire into the port it joins


@dataclass(frozen=True)
class Placed:
    box: tuple  # (x0, y0, x1, y1) of every layer drawn
    ports: dict  # port: (metal, pin box)


def ports(kit, cell):
    """{port: (metal, box)} of a drawn cell, the pin shape under each of its own labels."""
    found = {}
    for metal in METALS:
        if f"{metal}_label" not in kit.layers:
            continue
        layer, texttype = kit.layer(f"{metal}_label")
        pin_layer, pin_type = kit.layer(f"{metal}_pin")
        pins = [polygon.bounding_box() for polygon in cell.get_polygons(depth=0, layer=pin_layer, datatype=pin_type)]
        for text in cell.get_labels(depth=0, layer=layer, texttype=texttype):
            x, y = text.origin
            under = [(x0, y0, x1, y1) for (x0, y0), (x1, y1) in pins if x0 <= x <= x1 and y0 <= y <= y1]
            if not under:
                raise LayoutError(f"{cell.name}: the label {text.text} has no {metal} pin shape under it")
            found[text.text] = (metal, under[0])
    return found


def place(top, kit, cell, x, y, needed):
    """Reference cell with its lower left corner at (x, y); returns its box and ports moved there."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    dx, dy = snap(kit, x - x0), snap(kit, y - y0)
    top.add(gdstk.Reference(cell, (dx, dy)))
    found = ports(kit, cell)
    missing = [port for port in needed if port not in found]
    if missing:
        raise LayoutError(f"{cell.name} has no port {', '.join(missing)} labelled on metal")
    moved = {port: (metal, tuple(round(value + step, 6) for value, step in zip(box, (dx, dy, dx, dy))))
             for port, (metal, box) in found.items()}
    box = tuple(round(value + step, 6) for value, step in zip((x0, y0, x1, y1), (dx, dy, dx, dy)))
    return Placed(box=box, ports=moved)


def middle(kit, low, high):
    return snap(kit, (low + high) / 2)


def via(top, kit, bottom, upper, x, y, size=SIGNAL):
    """A via stack of one square pad centred on (x, y)."""
    half = size / 2
    via_stack(top, kit, bottom, upper, x - half, y - half, x + half, y + half)


def pin(top, kit, metal, text, box):
    rect(top, kit, f"{metal}_pin", *box)
    label(top, kit, f"{metal}_label", text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


@dataclass(frozen=True)
class Column:
    """The pass device and the guarded region above it, placed in the top cell."""

    device: Placed
    ota: Placed
    divider: Placed
    ring: object
    vss_x: tuple  # channel wires beside the pass device
    gate_x: tuple
    rise_y: float  # where VFB and VSENSE turn to met3 above the divider
    feed_x: float  # the OTA's VIN feed, up from the pass device's VIN trunk
    left: float  # the block's left edge
    top: float  # highest wire of the column


def draw_column(top, kit, ldo):
    """The pass device at the lower left, the channel beside it, and the OTA and the divider above it in one
    guarded region, the OTA next to the channel."""
    trunk = round(LOAD_CURRENT / DENSITY, 6)

    # PASS DEVICE
    # at the lower left corner, its VIN trunk on the block's left edge
    device = place(top, kit, draw_pass(ldo, kit), 0, 0, ("VIN", "VOUT", "GATE"))
    _, vin = device.ports["VIN"]
    _, vout = device.ports["VOUT"]
    if min(vin[2] - vin[0], vout[2] - vout[0]) < trunk - 1e-9:
        raise LayoutError(f"the pass device's VIN and VOUT trunks must be {trunk:g} um wide for the load")

    # CHANNEL
    # VSS on met2 and GATE on met3 rise between the pass device and the decap, VSS next to VOUT
    vss_x = (snap(kit, device.box[2] + SPACE), snap(kit, device.box[2] + SPACE + RAIL))
    gate_x = (snap(kit, vss_x[1] + SPACE), snap(kit, vss_x[1] + SPACE + SIGNAL))

    # GUARDED REGION
    # The OTA stands next to the channel and the divider to its left, between the IBIAS and VFB wires. In the
    # packed floorplan a divider too tall for that stands on the IBIAS wire, and VFB and VSENSE climb over it.
    width = ring_width(kit)
    implant = kit.rule("implant.tap_enclosure")
    border = CLEARANCE + width + implant
    ota_cell, divider_cell = draw_ota(ldo, kit), draw_divider(ldo, kit)
    (ota_x0, ota_y0), (ota_x1, ota_y1) = ota_cell.bounding_box()
    (divider_x0, divider_y0), (divider_x1, divider_y1) = divider_cell.bounding_box()
    ota_ports = ports(kit, ota_cell)
    ibias_top = ota_ports["IBIAS"][1][3] - ota_y0
    vfb_bottom = ota_ports["VFB"][1][1] - ota_y0
    room = vfb_bottom - ibias_top - 2 * SIGNAL
    tall = divider_y1 - divider_y0 > room
    if tall and ldo.floorplan == "channel":
        raise LayoutError(f"the divider is {divider_y1 - divider_y0:g} um tall, and only {room:g} um lie between "
                          f"the OTA's IBIAS and VFB wires")
    ota_left = snap(kit, device.box[2] - border - (ota_x1 - ota_x0))
    ota_bottom = snap(kit, device.box[3] + PASS_CLEARANCE + border)
    ota = place(top, kit, ota_cell, ota_left, ota_bottom, ("VIN", "VSS", "VFB", "VREF", "GATE", "IBIAS"))
    if tall:
        divider_bottom = snap(kit, ota_bottom + ibias_top + SIGNAL)
    else:
        divider_bottom = snap(kit, ota_bottom + (ibias_top + vfb_bottom) / 2 - (divider_y1 - divider_y0) / 2)
    divider = place(top, kit, divider_cell, ota_left - CLEARANCE - (divider_x1 - divider_x0), divider_bottom,
                    ("VSENSE", "VFB", "VSS"))
    _, sense_input = ota.ports["VFB"]
    rise_y = middle(kit, sense_input[1], sense_input[3])
    if tall:
        rise_y = snap(kit, divider.box[3] + TRACK)
    highest = max(ota.box[3], divider.box[3])
    if tall:
        highest = max(highest, rise_y + TRACK / 2)
    content = (divider.box[0], ota.box[1], ota.box[2], highest)
    ring = tap_ring(top, kit, "p", grow(content, CLEARANCE + width), thick_oxide=False)

    # the OTA's VIN feed rises from the trunk, or beside the region where the region reaches over the trunk
    feed_x = middle(kit, vin[0], vin[2])
    if ring.extent[0] < vin[2] + SPACE:
        feed_x = snap(kit, ring.extent[0] - SPACE - RAIL / 2)
    left = 0.0 if ldo.floorplan == "channel" else min(0.0, ring.extent[0], feed_x - RAIL / 2)
    return Column(device=device, ota=ota, divider=divider, ring=ring, vss_x=vss_x, gate_x=gate_x, rise_y=rise_y,
                  feed_x=feed_x, left=left, top=snap(kit, ring.extent[3] + 2 * TRACK + SIGNAL))


def decap_box(ldo, kit, rows):
    """Width and height of the decap array of rows rows, from the unit pitch, tabs left out."""
    from .decap_cell import gap
    caps = [cap for cap in (ldo.cc, ldo.c_vrm, ldo.cff) if cap is not None]
    units = sum(cap.units for cap in caps)
    pitch_x = max(cap.w for cap in caps) + gap(kit)
    pitch_y = max(cap.l for cap in caps) + gap(kit)
    return math.ceil(units / rows) * pitch_x, rows * pitch_y


def choose_rows(ldo, kit, column):
    """The row count of the packed decap array that gives the smallest top cell beside the column."""
    from .decap_cell import arrangement
    decap_x = column.gate_x[1] + CLEARANCE
    strip = 2 * (SIGNAL + SPACE) + PORT_TAB if ldo.cff is not None else 0.0
    units = sum(cap.units for cap in (ldo.cc, ldo.c_vrm, ldo.cff) if cap is not None)
    best = None
    for rows in range(1, units + 1):
        try:
            arrangement(ldo, rows)
        except LayoutError:
            continue
        width, height = decap_box(ldo, kit, rows)
        area = (decap_x + width - column.left) * max(column.top, RAIL + height + strip)
        if best is None or area < best[0] - 1e-9:
            best = (area, rows)
    if best is None:
        raise LayoutError("no row count arranges CC, C_VRM and CFF in one array")
    return best[1]


@functools.lru_cache(maxsize=64)
def decap_rows(ldo):
    """Rows of the packed decap array, from the column that draw_top places beside it."""
    from .. import kits
    kit = kits.load(ldo.pass_device.kit)
    return choose_rows(ldo, kit, draw_column(gdstk.Cell("scratch"), kit, ldo))


def lift(top, kit, metal, box, y):
    """A port's wire from its top edge up to y, on its own metal, ending in a via up to met3 there or, for a met3
    port, flush with the top of the met3 wire that leaves at y."""
    x = middle(kit, box[0], box[2])
    if metal == "met3":
        rect(top, kit, metal, box[0], box[3] - OVERLAP, box[2], y + SIGNAL / 2)
        return x
    rect(top, kit, metal, box[0], box[3] - OVERLAP, box[2], y)
    via(top, kit, metal, "met3", x, y)
    return x


def draw_top(ldo, kit):
    """The block ldo18: the pass device at the lower left, the OTA and the divider in one guarded region above it,
    and the decap beside them with CC next to the pass device, square in the channel floorplan and of the rows
    that give the smallest block in the packed one."""
    name = ldo.name
    top = gdstk.Cell(name)
    trunk = round(LOAD_CURRENT / DENSITY, 6)
    column = draw_column(top, kit, ldo)
    device, ota, divider, ring = column.device, column.ota, column.divider, column.ring
    vss_x, gate_x, left = column.vss_x, column.gate_x, column.left
    _, vin = device.ports["VIN"]
    _, vout = device.ports["VOUT"]
    _, bus = device.ports["GATE"]

    # DECAP
    # lifted by one rail, so that VSS can pass under its bottom row to its own tab
    rows = None if ldo.floorplan == "channel" else choose_rows(ldo, kit, column)
    decap = place(top, kit, draw_decap(ldo, kit, rows), gate_x[1] + CLEARANCE, RAIL, ldo.decap_pins)

    # The LEF's merged outlines start where the first shape did, so the OTA and the divider go after the decap,
    # in the order that the first floorplan placed them in, to keep its LEF as committed.
    region = top.references[1:3]
    for reference in region:
        top.remove(reference)
    top.add(*region)

    # VSS
    # both inner rings strap down to the shared one, which joins the channel at its lower right corner
    for placed in (ota, divider):
        _, box = placed.ports["VSS"]
        rect(top, kit, "met1", box[0], ring.inner[1] - OVERLAP, box[2], box[1] + OVERLAP)
    side = ring.sides[0]
    corner = (snap(kit, side[2] - 4 * RAIL), side[1], side[2], side[3])
    via_stack(top, kit, "met1", "met2", *corner)
    rect(top, kit, "met2", corner[0], side[1], vss_x[1], side[1] + RAIL)
    rect(top, kit, "met2", vss_x[0], 0, vss_x[1], side[1] + RAIL)
    if "VSS" in decap.ports:
        via(top, kit, "met2", "met3", middle(kit, *vss_x), RAIL / 2, RAIL)
        _, tab = decap.ports["VSS"]
        rect(top, kit, "met3", vss_x[0], 0, tab[2], RAIL)
        rect(top, kit, "met3", tab[0], RAIL - OVERLAP, tab[2], tab[1] + OVERLAP)
    pin(top, kit, "met2", "VSS", (vss_x[0], 0, vss_x[1], PIN))

    # VOUT
    # the trunk runs down to the bottom edge, and up through met3 to the decap's top plates on met4
    rect(top, kit, "met2", vout[0], 0, vout[2], vout[1] + OVERLAP)
    pin(top, kit, "met2", "VOUT", (vout[0], 0, vout[2], PIN))
    _, plate = decap.ports["VOUT"]
    centre = middle(kit, plate[1], plate[3])
    link = (snap(kit, vout[0] + SPACE), snap(kit, centre - trunk / 2), snap(kit, vout[2] - SPACE),
            snap(kit, centre + trunk / 2))
    if link[1] < vout[1] or link[3] > vout[3]:
        raise LayoutError("the decap's VOUT tab lies beyond the pass device's VOUT trunk")
    via_stack(top, kit, "met2", "met4", *link)
    rect(top, kit, "met4", link[0], link[1], snap(kit, decap.box[0] - SPACE), link[3])
    rect(top, kit, "met4", link[0], plate[1], plate[2], plate[3])

    # VIN
    # on the left edge, or on the bottom edge where the guarded region reaches further left
    if left < 0:
        rect(top, kit, "met2", vin[0], 0, vin[2], vin[1] + OVERLAP)
        pin(top, kit, "met2", "VIN", (vin[0], 0, vin[2], PIN))
    else:
        pin(top, kit, "met2", "VIN", vin)

    # GATE
    # the OTA's output runs into the channel, down to CC's tab, and over to the pass device's gate bus
    _, output = ota.ports["GATE"]
    _, tab = decap.ports["GATE"]
    tab_y = middle(kit, tab[1], tab[3])
    rect(top, kit, "met3", output[2] - OVERLAP, output[1], gate_x[1], output[3])
    rect(top, kit, "met3", gate_x[0], tab_y - SIGNAL / 2, gate_x[1], output[3])
    rect(top, kit, "met3", gate_x[0], tab_y - SIGNAL / 2, tab[0] + OVERLAP, tab_y + SIGNAL / 2)
    bus_x = snap(kit, bus[2] - SIGNAL / 2 - OVERLAP)
    bus_y = middle(kit, bus[1], bus[3])
    branch = snap(kit, device.box[3] + PASS_CLEARANCE / 2)
    via(top, kit, "met2", "met3", bus_x, bus_y)
    rect(top, kit, "met3", bus_x - SIGNAL / 2, bus_y, bus_x + SIGNAL / 2, branch + SIGNAL / 2)
    rect(top, kit, "met3", bus_x - SIGNAL / 2, branch - SIGNAL / 2, gate_x[1], branch + SIGNAL / 2)

    # VFB
    # up from the divider to the VFB wire; over a tall divider it turns down again beside the OTA
    feedback_metal, feedback = divider.ports["VFB"]
    _, sense_input = ota.ports["VFB"]
    vfb_y = middle(kit, sense_input[1], sense_input[3])
    rise_y = column.rise_y
    vfb_x = lift(top, kit, feedback_metal, feedback, rise_y)
    turn_x = snap(kit, ota.box[0] - CLEARANCE / 2)
    if rise_y != vfb_y:
        rect(top, kit, "met3", vfb_x, rise_y - SIGNAL / 2, turn_x + SIGNAL / 2, rise_y + SIGNAL / 2)
        rect(top, kit, "met3", turn_x - SIGNAL / 2, sense_input[1], turn_x + SIGNAL / 2, rise_y + SIGNAL / 2)
        rect(top, kit, "met3", turn_x - SIGNAL / 2, sense_input[1], sense_input[0] + OVERLAP, sense_input[3])
    else:
        rect(top, kit, "met3", vfb_x, sense_input[1], sense_input[0] + OVERLAP, sense_input[3])

    # VSENSE
    # out to the left edge beside VFB, and never joined to VOUT here
    sense_metal, sense = divider.ports["VSENSE"]
    sense_x = lift(top, kit, sense_metal, sense, rise_y)
    rect(top, kit, "met3", left, rise_y - SIGNAL / 2, sense_x, rise_y + SIGNAL / 2)
    pin(top, kit, "met3", "VSENSE", (left, rise_y - SIGNAL / 2, left + PIN, rise_y + SIGNAL / 2))

    # IBIAS
    # under the divider to the left edge
    _, bias = ota.ports["IBIAS"]
    rect(top, kit, "met3", left, bias[1], bias[0] + OVERLAP, bias[3])
    pin(top, kit, "met3", "IBIAS", (left, bias[1], left + PIN, bias[3]))

    # OTA SUPPLY
    # up over the guarded region and down onto the pass device's VIN trunk
    _, supply = ota.ports["VIN"]
    supply_x = middle(kit, supply[0], supply[2])
    feed_y = snap(kit, ring.extent[3] + TRACK)
    feed_x = column.feed_x
    rect(top, kit, "met2", supply[0], supply[3] - OVERLAP, supply[2], feed_y + RAIL / 2)
    rect(top, kit, "met2", feed_x - RAIL / 2, feed_y - RAIL / 2, supply_x + RAIL / 2, feed_y + RAIL / 2)
    if feed_x == middle(kit, vin[0], vin[2]):
        rect(top, kit, "met2", feed_x - RAIL / 2, vin[3] - OVERLAP, feed_x + RAIL / 2, feed_y + RAIL / 2)
    else:
        rect(top, kit, "met2", feed_x - RAIL / 2, vin[3] - RAIL, vin[2], vin[3])
        rect(top, kit, "met2", feed_x - RAIL / 2, vin[3] - RAIL, feed_x + RAIL / 2, feed_y + RAIL / 2)

    # VREF
    # drops to met2 beside the OTA, crosses its GATE wire, and leaves over the top of the region
    _, reference = ota.ports["VREF"]
    reference_x = snap(kit, reference[2] + SPACE + SIGNAL / 2)
    reference_y = middle(kit, reference[1], reference[3])
    reference_top = snap(kit, feed_y + TRACK)
    if reference_x + SIGNAL / 2 > ring.inner[2] - SPACE:
        raise LayoutError("no room for VREF between the OTA and the shared guard ring")
    rect(top, kit, "met3", reference[2] - OVERLAP, reference[1], reference_x, reference[3])
    via(top, kit, "met2", "met3", reference_x, reference_y)
    rect(top, kit, "met2", reference_x - SIGNAL / 2, reference_y, reference_x + SIGNAL / 2, reference_top)
    via(top, kit, "met2", "met3", reference_x, reference_top)
    rect(top, kit, "met3", left, reference_top - SIGNAL / 2, reference_x, reference_top + SIGNAL / 2)
    pin(top, kit, "met3", "VREF", (left, reference_top - SIGNAL / 2, left + PIN, reference_top + SIGNAL / 2))

    # FEED-FORWARD
    # CFF's tabs rise above the decap and cross to the guarded region on met4, VSENSE above VFB, each dropping
    # onto its met3 wire at rise_y; VFB lands beside the OTA and VSENSE left of its own riser
    if ldo.cff is not None:
        # Over a tall divider whose wires rise above the decap, LVS found VSENSE shorted to VFB with these
        # crossings (CFF of 1 and 3 units beside a 3:6 divider of 5.73 x 27.4 um units), so such a block is refused.
        if rise_y + SIGNAL / 2 + SPACE > decap.box[3]:
            raise LayoutError(f"CFF's crossings need the decap to reach above the VFB and VSENSE wires at "
                              f"{rise_y:g} um, and it ends at {decap.box[3]:g} um")
        _, plate_tab = decap.ports["VSENSE"]
        _, top_tab = decap.ports["VFB"]
        low = snap(kit, decap.box[3] + SPACE + SIGNAL / 2)
        high = snap(kit, low + SIGNAL + SPACE)
        tab_x = middle(kit, top_tab[0], top_tab[2])
        rect(top, kit, "met4", tab_x - SIGNAL / 2, top_tab[3] - OVERLAP, tab_x + SIGNAL / 2, low + SIGNAL / 2)
        rect(top, kit, "met4", turn_x - SIGNAL / 2, low - SIGNAL / 2, tab_x + SIGNAL / 2, low + SIGNAL / 2)
        rect(top, kit, "met4", turn_x - SIGNAL / 2, rise_y, turn_x + SIGNAL / 2, low + SIGNAL / 2)
        via(top, kit, "met3", "met4", turn_x, rise_y)
        tab_x = middle(kit, plate_tab[0], plate_tab[2])
        land_x = snap(kit, sense_x - 2 * SIGNAL - SPACE)
        rect(top, kit, "met3", tab_x - SIGNAL / 2, plate_tab[3] - OVERLAP, tab_x + SIGNAL / 2, high + SIGNAL / 2)
        via(top, kit, "met3", "met4", tab_x, high)
        rect(top, kit, "met4", land_x - SIGNAL / 2, high - SIGNAL / 2, tab_x + SIGNAL / 2, high + SIGNAL / 2)
        rect(top, kit, "met4", land_x - SIGNAL / 2, rise_y, land_x + SIGNAL / 2, high + SIGNAL / 2)
        via(top, kit, "met3", "met4", land_x, rise_y)

    (x0, y0), _ = top.bounding_box()
    shift(top, -x0, -y0)
    return top
