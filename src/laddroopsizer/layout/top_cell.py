import gdstk

from . import floorplan
from .floorplan import CLEARANCE, PASS_CLEARANCE, RAIL, SIGNAL, SPACE, TRACK, middle, outline
from .pass_cell import DENSITY, LOAD_CURRENT
from .rings import draw_ring
from .shapes import LayoutError, label, rect, shift, snap
from .vias import via_stack

PIN = 1.0  # um, length of a pin shape along its wire
OVERLAP = 0.1  # um, of a wire into the port it joins


def via(top, kit, bottom, upper, x, y, size=SIGNAL):
    """A via stack of one square pad centred on (x, y)."""
    half = size / 2
    via_stack(top, kit, bottom, upper, x - half, y - half, x + half, y + half)


def pin(top, kit, metal, text, box):
    rect(top, kit, f"{metal}_pin", *box)
    label(top, kit, f"{metal}_label", text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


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


def draw_top(ldo, kit, subcells, column):
    """The block ldo18 over its drawn subcells (pass device, OTA, divider and decap): the pass device at the lower
    left, the OTA and the divider in one guarded region above it, and the decap beside them with CC next to the
    pass device. COLUMN is the floorplan's column of the first three."""
    device_cell, ota_cell, divider_cell, decap_cell = subcells
    top = gdstk.Cell(ldo.name)
    trunk = round(LOAD_CURRENT / DENSITY, 6)
    decap = floorplan.place_decap(ldo, kit, column, outline(kit, decap_cell))
    device, ota, divider, ring = column.device, column.ota, column.divider, column.ring
    vss_x, gate_x, left = column.vss_x, column.gate_x, column.left
    _, vin = device.ports["VIN"]
    _, vout = device.ports["VOUT"]
    _, bus = device.ports["GATE"]

    # SUBCELLS
    # The LEF's merged outlines start where the first shape did, so the OTA and the divider follow the decap and
    # the ring comes before every wire, as the first floorplan drew them, to keep its LEF as committed.
    for cell, placed in ((device_cell, device), (decap_cell, decap), (ota_cell, ota), (divider_cell, divider)):
        top.add(gdstk.Reference(cell, placed.origin))
    draw_ring(top, kit, ring)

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
