import math
from dataclasses import dataclass

from .decap_cell import PORT as PORT_TAB
from .decap_cell import arrangement, gap
from .pass_cell import DENSITY, LOAD_CURRENT
from .rings import Ring, grow, planned_ring, ring_width
from .shapes import LayoutError, snap
from .vias import METALS

SIGNAL = 0.5  # um, the top cell's own signal wires and their via pads
RAIL = 1.0  # um, VSS and the OTA's VIN feed, which carry microamps
SPACE = 0.5  # um, between wires of different nets in the channel
CLEARANCE = 2.0  # um, from a subcell to the shared guard ring, to its neighbour or to the decap
PASS_CLEARANCE = 3.0  # um, from the pass device's well to the shared guard ring
TRACK = 2.0  # um, between the wires that leave over the top of the guarded region

PASS_PORTS = ("VIN", "VOUT", "GATE")
OTA_PORTS = ("VIN", "VSS", "VFB", "VREF", "GATE", "IBIAS")
DIVIDER_PORTS = ("VSENSE", "VFB", "VSS")


@dataclass(frozen=True)
class Outline:
    """A subcell as the floorplan sees it, in the subcell's own coordinates."""

    name: str
    box: tuple  # (x0, y0, x1, y1) of every layer drawn
    ports: dict  # port: (metal, pin box)


@dataclass(frozen=True)
class Placed:
    origin: tuple  # of the subcell's reference in the top cell
    box: tuple
    ports: dict


@dataclass(frozen=True)
class Column:
    """The pass device and the guarded region above it, placed in the top cell."""

    device: Placed
    ota: Placed
    divider: Placed
    ring: Ring  # the shared guard ring around the OTA and the divider
    tall: bool  # the divider stands on the IBIAS wire, and VFB and VSENSE climb over it
    vss_x: tuple  # channel wires beside the pass device
    gate_x: tuple
    rise_y: float  # where VFB and VSENSE turn to met3 above the divider
    feed_x: float  # the OTA's VIN feed, up from the pass device's VIN trunk
    left: float  # the block's left edge
    top: float  # highest wire of the column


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


def outline(kit, cell):
    box = cell.bounding_box()
    if box is None:
        raise LayoutError(f"{cell.name} is empty")
    (x0, y0), (x1, y1) = box
    return Outline(name=cell.name, box=(x0, y0, x1, y1), ports=ports(kit, cell))


def place(kit, outline, x, y, needed):
    """Where outline lands with its lower left corner at (x, y), its box and ports moved there."""
    missing = [port for port in needed if port not in outline.ports]
    if missing:
        raise LayoutError(f"{outline.name} has no port {', '.join(missing)} labelled on metal")
    x0, y0, x1, y1 = outline.box
    dx, dy = snap(kit, x - x0), snap(kit, y - y0)
    moved = {port: (metal, tuple(round(value + step, 6) for value, step in zip(box, (dx, dy, dx, dy))))
             for port, (metal, box) in outline.ports.items()}
    box = tuple(round(value + step, 6) for value, step in zip((x0, y0, x1, y1), (dx, dy, dx, dy)))
    return Placed(origin=(dx, dy), box=box, ports=moved)


def middle(kit, low, high):
    return snap(kit, (low + high) / 2)


def column(ldo, kit, device, ota, divider):
    """The pass device at the lower left, the channel beside it, and the OTA and the divider above it in one
    guarded region, the OTA next to the channel; device, ota and divider are Outlines."""
    trunk = round(LOAD_CURRENT / DENSITY, 6)

    # PASS DEVICE
    # at the lower left corner, its VIN trunk on the block's left edge
    device = place(kit, device, 0, 0, PASS_PORTS)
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
    border = CLEARANCE + width + kit.rule("implant.tap_enclosure")
    ota_x0, ota_y0, ota_x1, _ = ota.box
    divider_x0, divider_y0, divider_x1, divider_y1 = divider.box
    ota_left = snap(kit, device.box[2] - border - (ota_x1 - ota_x0))
    ota_bottom = snap(kit, device.box[3] + PASS_CLEARANCE + border)
    placed_ota = place(kit, ota, ota_left, ota_bottom, OTA_PORTS)
    ibias_top = ota.ports["IBIAS"][1][3] - ota_y0
    vfb_bottom = ota.ports["VFB"][1][1] - ota_y0
    room = vfb_bottom - ibias_top - 2 * SIGNAL
    tall = divider_y1 - divider_y0 > room
    if tall and ldo.floorplan == "channel":
        raise LayoutError(f"the divider is {divider_y1 - divider_y0:g} um tall, and only {room:g} um lie between "
                          f"the OTA's IBIAS and VFB wires")
    if tall:
        divider_bottom = snap(kit, ota_bottom + ibias_top + SIGNAL)
    else:
        divider_bottom = snap(kit, ota_bottom + (ibias_top + vfb_bottom) / 2 - (divider_y1 - divider_y0) / 2)
    placed_divider = place(kit, divider, ota_left - CLEARANCE - (divider_x1 - divider_x0), divider_bottom,
                           DIVIDER_PORTS)
    _, sense_input = placed_ota.ports["VFB"]
    rise_y = middle(kit, sense_input[1], sense_input[3])
    if tall:
        rise_y = snap(kit, placed_divider.box[3] + TRACK)
    highest = max(placed_ota.box[3], placed_divider.box[3])
    if tall:
        highest = max(highest, rise_y + TRACK / 2)
    content = (placed_divider.box[0], placed_ota.box[1], placed_ota.box[2], highest)
    ring = planned_ring(kit, "p", grow(content, CLEARANCE + width), thick_oxide=False)

    # the OTA's VIN feed rises from the trunk, or beside the region where the region reaches over the trunk
    feed_x = middle(kit, vin[0], vin[2])
    if ring.extent[0] < vin[2] + SPACE:
        feed_x = snap(kit, ring.extent[0] - SPACE - RAIL / 2)
    left = 0.0 if ldo.floorplan == "channel" else min(0.0, ring.extent[0], feed_x - RAIL / 2)
    return Column(device=device, ota=placed_ota, divider=placed_divider, ring=ring, tall=tall, vss_x=vss_x,
                  gate_x=gate_x, rise_y=rise_y, feed_x=feed_x, left=left,
                  top=snap(kit, ring.extent[3] + 2 * TRACK + SIGNAL))


def decap_box(ldo, kit, rows):
    """Width and height of the decap array of rows rows, from the unit pitch, tabs left out."""
    caps = [cap for cap in (ldo.cc, ldo.c_vrm, ldo.cff) if cap is not None]
    units = sum(cap.units for cap in caps)
    pitch_x = max(cap.w for cap in caps) + gap(kit)
    pitch_y = max(cap.l for cap in caps) + gap(kit)
    return math.ceil(units / rows) * pitch_x, rows * pitch_y


def decap_rows(ldo, kit, column):
    """The row count of the packed decap array that gives the smallest top cell beside the column, or None for
    the channel floorplan, whose array is square."""
    if ldo.floorplan == "channel":
        return None
    if ldo.cc is None:
        raise LayoutError("the decap cell needs CC")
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


def place_decap(ldo, kit, column, decap):
    """The decap beside the channel, lifted by one rail so that VSS can pass under its bottom row to its own tab."""
    return place(kit, decap, column.gate_x[1] + CLEARANCE, RAIL, ldo.decap_pins)

