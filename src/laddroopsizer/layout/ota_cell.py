import dataclasses
import math
from dataclasses import dataclass

import gdstk

from .mosfet import contact_column, draw_mosfet, tap_space
from .rings import even, grow, ring_width, tap_ring
from .shapes import LayoutError, label, rect, shift, snap
from .vias import cut_row

BLOCK = ("A", "B", "B", "A")  # two fingers each of M1 (A) and M2 (B), repeated along the pair row
LATCHUP_REACH = 14.0  # um from any pair diffusion to a p-tap, inside Magic's 15 um of LU.2
RING_CLEARANCE = 0.8  # nfet diffusion to the guard ring, the 0.37 um rule plus room for the VSS straps
NWELL_CLEARANCE = 0.6  # n-well to the guard ring, the 0.43 um rule plus margin
MIRROR_CLEARANCE = 0.6  # mirror to its own n-tap ring, the 0.27 um rule plus room for the VIN straps
TAIL_CHANNEL = 1.5  # tail row to the pair, room for the TAIL run
PIN_LENGTH = 1.0  # of the VIN pin at the top edge
PULLUP_ROLES = ("sense", "load", "inverter_p", "inverter_n", "switch")
TRACKING_ROLES = ("sense", "diode", "mirror")
# LVS found TAIL shorted to the pull-up's ENB with a tail of 22 fingers, and the range cells were signed off
# with 8 at most.
TAIL_FINGERS = 8


@dataclass(frozen=True)
class Wires:
    """Wire sizes from the kit's rules: met2 runs vertically, met3 horizontally."""

    riser: float  # met2 width
    bar: float  # met3 width
    pitch: float  # between met3 bars
    pad: float  # met2 pad length of a via1 and via2 stacked, the riser wide

    @classmethod
    def of(cls, kit):
        riser = max(kit.rule("via1.size") + 2 * kit.rule("met2.via1_enclosure"),
                    kit.rule("via2.size") + 2 * kit.rule("met2.via2_enclosure"))
        bar = max(kit.rule("met3.width"), kit.rule("via2.size") + 2 * kit.rule("met3.via2_enclosure_end"))
        pad = kit.rule("via2.size") + 2 * kit.rule("met2.via2_enclosure_end")
        return cls(riser=even(kit, riser), bar=even(kit, bar), pitch=even(kit, bar + 2 * kit.rule("met3.space")),
                   pad=even(kit, pad))


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def moved(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def content(device):
    """Bounds of a device's diffusion and met1 terminals, before placement."""
    return bounds([device.active] + [box for boxes in device.terminals.values() for box in boxes])


def outline(kit, device):
    """Extent of the device's diffusion, poly, li and met1, which is what a neighbouring row must clear."""
    boxes = []
    for layer in ("diff", "poly", "li", "met1"):
        number, datatype = kit.layer(layer)
        boxes += [polygon.bounding_box() for polygon in device.cell.get_polygons(layer=number, datatype=datatype)]
    return bounds([(x0, y0, x1, y1) for (x0, y0), (x1, y1) in boxes])


def row_gap(kit):
    return max(kit.rule(f"{layer}.space") for layer in ("diff", "poly", "li", "met1"))


class Router:
    """Cuts, pads and wires of the OTA's own routing."""

    def __init__(self, cell, kit):
        self.cell, self.kit, self.wires = cell, kit, Wires.of(kit)

    def middle(self, box):
        return snap(self.kit, (box[0] + box[2]) / 2), snap(self.kit, (box[1] + box[3]) / 2)

    def cut(self, name, x, y):
        half = self.kit.rule(f"{name}.size") / 2
        rect(self.cell, self.kit, name, x - half, y - half, x + half, y + half)

    def end(self, cut):
        return self.kit.rule(f"{cut}.size") / 2 + self.kit.rule(f"met2.{cut}_enclosure_end")

    def via1(self, x, y):
        """A via1 with its met2 pad; the met1 below must enclose it already."""
        self.cut("via1", x, y)
        half = self.wires.riser / 2
        rect(self.cell, self.kit, "met2", x - half, y - self.end("via1"), x + half, y + self.end("via1"))

    def stack(self, x, y):
        """via1 and via2 on one spot, from a met1 strap to a met3 bar drawn over it."""
        self.cut("via1", x, y)
        rect(self.cell, self.kit, "met2", x - self.wires.riser / 2, y - self.wires.pad / 2,
             x + self.wires.riser / 2, y + self.wires.pad / 2)
        self.cut("via2", x, y)

    def riser(self, x, y0, y1):
        """A met2 riser between two cut centres."""
        end = max(self.end("via1"), self.end("via2"))
        low, high = sorted((y0, y1))
        half = self.wires.riser / 2
        rect(self.cell, self.kit, "met2", x - half, low - end, x + half, high + end)

    def run(self, y, x0, x1):
        """A horizontal met2 run between two riser centres."""
        half = self.wires.riser / 2
        low, high = sorted((x0, x1))
        rect(self.cell, self.kit, "met2", low - half, y - half, high + half, y + half)

    def bar(self, y, x0, x1):
        """A met3 bar from x0 to x1, each either a via2 centre or an edge of the cell."""
        half = self.wires.bar / 2
        low, high = sorted((x0, x1))
        box = (low, y - half, high, y + half)
        rect(self.cell, self.kit, "met3", *box)
        return box

    def reach(self):
        return self.kit.rule("via2.size") / 2 + self.kit.rule("met3.via2_enclosure_end")

    def metal(self, layer, box):
        rect(self.cell, self.kit, layer, *box)
        return box


def check_sizes(ota):
    if ota.input_pair.nf % 2:
        raise LayoutError(f"the OTA cell draws the input pair in blocks of A B B A, so its nf must be even, "
                          f"not {ota.input_pair.nf}")
    if ota.dummies != 1:
        raise LayoutError(f"the OTA cell draws one dummy at each end of the pair and the mirror, not {ota.dummies}")
    if ota.tail.nf > TAIL_FINGERS:
        raise LayoutError(f"the OTA cell draws the tail in at most {TAIL_FINGERS} fingers, not {ota.tail.nf}")
    for role in ("input_pair", "mirror", "tail", "bias"):
        if getattr(ota, role).mult != 1:
            raise LayoutError(f"the OTA cell draws each device as one instance, not the {role} with mult "
                              f"{getattr(ota, role).mult}")
    for part, roles, name in ((ota.pullup, PULLUP_ROLES, "pull-up"), (ota.tracking, TRACKING_ROLES, "tracking")):
        if part is None:
            continue
        for role in roles:
            device = getattr(part, role)
            if device.nf != 1 or device.mult != 1:
                raise LayoutError(f"the OTA cell draws each {name} device as one finger, "
                                  f"not the {role} with nf {device.nf} and mult {device.mult}")


def farthest(boxes, inner, columns, strip=None):
    """The greatest distance from a point of the boxes to the nearest p-tap: the ring's inner edges, the columns
    at the x given and a strip whose top is at strip.

    Each distance runs along x or y, and a box's corners and middles hold the greatest of them.
    """
    worst = 0.0
    for x0, y0, x1, y1 in boxes:
        for x in (x0, (x0 + x1) / 2, x1):
            for y in (y0, (y0 + y1) / 2, y1):
                near = [x - inner[0], inner[2] - x, y - inner[1], inner[3] - y] + [abs(x - column) for column in columns]
                if strip is not None:
                    near.append(y - strip)
                worst = max(worst, min(near))
    return worst


def row_reach(boxes, inner, strip=None):
    """The greatest distance from a point of the boxes, which lie below the pair, to the ring's inner edges or up
    to the bottom of a strip box over them."""
    worst = 0.0
    for x0, y0, x1, y1 in boxes:
        for x in (x0, (x0 + x1) / 2, x1):
            for y in (y0, (y0 + y1) / 2, y1):
                near = [x - inner[0], inner[2] - x, y - inner[1], inner[3] - y]
                if strip is not None and strip[0] <= x <= strip[2]:
                    near.append(strip[1] - y)
                worst = max(worst, min(near))
    return worst


def tap_strip(cell, kit, box, reach):
    """A p-tap strip over box, contacted to a met1 bar that runs from reach[0] to reach[1]; returns the bar."""
    x0, y0, x1, y1 = box
    rect(cell, kit, "tap", *box)
    rect(cell, kit, "psdm", *grow(box, kit.rule("implant.tap_enclosure")))
    licon, mcon = kit.rule("licon.size"), kit.rule("mcon.size")
    middle = snap(kit, (y0 + y1) / 2)
    inset = kit.rule("tap.licon_enclosure")
    for x in cut_row(kit, "licon", x0 + inset, x1 - inset):
        rect(cell, kit, "licon", x, middle - licon / 2, x + licon, middle + licon / 2)
    over = kit.rule("li.licon_enclosure")
    rect(cell, kit, "li", x0 + inset - over, middle - licon / 2 - over, x1 - inset + over, middle + licon / 2 + over)
    for x in cut_row(kit, "mcon", x0 + inset, x1 - inset):
        rect(cell, kit, "mcon", x, middle - mcon / 2, x + mcon, middle + mcon / 2)
    half = mcon / 2 + kit.rule("met1.mcon_enclosure")
    bar = (reach[0], snap(kit, middle - half), reach[1], snap(kit, middle + half))
    rect(cell, kit, "met1", *bar)
    return bar


def port(cell, kit, metal, text, box):
    rect(cell, kit, f"{metal}_pin", *box)
    label(cell, kit, f"{metal}_label", text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def pair_roles(fingers):
    """The pair row for fingers of each device: a dummy, A B B A blocks, a dummy."""
    return ("D",) + BLOCK * (fingers // 2) + ("D",)


def join_stripes(stripes):
    """Groups (net, box) of the pair's stripes, and the met1 boxes that join neighbouring stripes of one net across
    the diffusion gap, never across a tap column."""
    groups, joins = [], []
    for net, box, tapped in stripes:
        if groups and groups[-1][0] == net and net != "VSS" and not tapped:
            joined = (groups[-1][1][0], box[1], box[2], box[3])
            joins.append(joined)
            groups[-1] = (net, joined)
        else:
            groups.append((net, box))
    return groups, joins


def tail_columns(kit, finger, finger_x, roles, after_tap):
    """x of the pair's TAIL risers, one on each joined TAIL stripe, before the pair is placed."""
    stripes = []
    for index, nets in enumerate(pair_nets(roles)):
        boxes = sorted(finger.terminals["source"] + finger.terminals["drain"])
        for side, (net, box) in enumerate(zip(nets, boxes)):
            stripes.append((net, moved(box, finger_x[index], 0.0), after_tap[index] and side == 0))
    groups, _ = join_stripes(stripes)
    return [snap(kit, centre(box)) for net, box in groups if net == "TAIL"]


def row_start(kit, start, risers, columns, clear):
    """The row's left edge nearest start at which each riser, given from that edge, is clear of every column or on
    one."""
    for step in range(int(round(2 * clear / kit.grid)) + 1):
        for x in (start - step * kit.grid, start + step * kit.grid):
            x = snap(kit, x)
            if all(abs(x + riser - column) < 1e-9 or abs(x + riser - column) >= clear - 1e-9
                   for riser in risers for column in columns):
                return x
    raise LayoutError("no place for the tail row leaves its drain risers clear of the pair's TAIL risers")


def pair_nets(roles):
    """Nets of the left and right stripe of each finger, each block mirrored about its own middle."""
    nets = []
    for index, role in enumerate(roles):
        outer, inner = {"D": ("VSS", "VSS"), "A": ("D1", "TAIL"), "B": ("TAIL", "GATE")}[role]
        nets.append((outer, inner) if (index - 1) % len(BLOCK) < len(BLOCK) / 2 else (inner, outer))
    return nets


@dataclass(frozen=True)
class Pullup:
    """Terminals of the placed pull-up devices; loads run from MEL_1 at the top of the well down to the last."""

    sense: dict
    loads: list
    inverter_p: dict
    inverter_n: dict
    switch: dict
    enb_x: float  # the ENB riser, over the last load's right end and the inverter straps, down to MEN
    pmos: tuple  # bounds of the PMOS devices, for the n-tap ring
    low: float  # lowest diffusion or met1 of MPU and MIP
    stack: tuple  # outline of the loads

    def vss_x(self, kit, wires):
        """The met2 riser that takes the load gates up to the guard ring, beside the first load's left end."""
        return snap(kit, centre(ends(self.loads[0])[0]) + wires.riser + kit.rule("met2.space"))


def ends(pins):
    """Left and right diffusion contacts of a one-finger device, which is symmetric, so either can be the drain."""
    return sorted(pins["source"] + pins["drain"])


def centre(box):
    return (box[0] + box[2]) / 2


def place_pullup(top, kit, drawn, stack, sense_pins, mirror_box, mirror_strap, mirror_top, pair, clear_of):
    """MPU and MIP right of the mirror, their gate straps level with its own, and the loads stacked above."""
    load, inverter_p, switch = drawn["load"], drawn["inverter_p"], drawn["switch"]
    wires = Wires.of(kit)
    # each device keeps its own psdm, and the implant space sets the gap between them
    gap = max(kit.rule("diff.space"), kit.rule("implant.space") + 2 * kit.rule("implant.diff_enclosure"))

    # ENB RISER
    # it lines up with the last load's right end and the far end of the inverter straps; the loads start at
    # the mirror's left edge unless MIN, which sits under MIP, or MPU's GATE riser wants them further right
    load_end = centre(ends(load.terminals)[1])
    strap_via = inverter_p.terminals["gate"][0][2] - wires.riser / 2
    switch_drain = centre(ends(switch.terminals)[0])
    inverter_x = snap(kit, max(
        mirror_box[0] + load_end - strap_via,
        pair[2] + 2 * kit.rule("hvntm.diff_enclosure") + kit.rule("hvntm.space"),
        mirror_box[2] + gap + switch.active[2] + gap,
        clear_of + wires.riser + kit.rule("met2.space") - switch_drain + switch.active[2] + gap,
    ))
    enb_x = snap(kit, inverter_x + strap_via)

    # INVERTER AND SWITCH
    level = mirror_strap[1]
    switch_at = (snap(kit, inverter_x - gap - switch.active[2]), snap(kit, level - switch.terminals["gate"][0][1]))
    inverter_at = (inverter_x, snap(kit, level - inverter_p.terminals["gate"][0][1]))
    switch_pins = switch.place(top, *switch_at)
    inverter_pins = inverter_p.place(top, *inverter_at)
    boxes = [moved(content(switch), *switch_at), moved(content(inverter_p), *inverter_at)]
    if min(box[1] for box in boxes) < mirror_box[1] - 1e-9:
        raise LayoutError("MPU and MIP hang below the mirror, whose gate strap they are lined up with")
    row_top = max([mirror_top] + [moved(outline(kit, device), *at)[3]
                                  for device, at in ((switch, switch_at), (inverter_p, inverter_at))])

    # LOADS
    # one device a row, MEL_1 at the top, so that each drain meets the next source at one end
    shape = outline(kit, load)
    pitch = snap(kit, shape[3] - shape[1] + row_gap(kit))
    load_x = snap(kit, enb_x - load_end)
    bottom = snap(kit, row_top + row_gap(kit) - shape[1])
    loads, shapes = [], []
    for index in range(stack):
        at = (load_x, snap(kit, bottom + (stack - 1 - index) * pitch))
        loads.append(load.place(top, *at))
        boxes.append(moved(content(load), *at))
        shapes.append(moved(shape, *at))
    return Pullup(sense=sense_pins, loads=loads, inverter_p=inverter_pins, inverter_n=None, switch=switch_pins,
                  low=min(box[1] for box in boxes[:2]),
                  enb_x=enb_x, pmos=bounds(boxes), stack=bounds(shapes))


def place_inverter_n(top, kit, device, pullup, well, floor):
    """MIN under MIP, below the well by the n-well clearance and above floor."""
    shape = outline(kit, device)
    at = (snap(kit, ends(pullup.inverter_p)[0][0] - ends(device.terminals)[0][0]),
          snap(kit, well[1] - NWELL_CLEARANCE - shape[3]))
    if at[1] + shape[1] < floor - 1e-9:
        raise LayoutError(f"MIN is {shape[3] - shape[1]:.3f} um tall and does not fit between the pair's gate "
                          f"straps and the well")
    return device.place(top, *at), moved(content(device), *at)


def route_pullup(route, kit, pullup, guard, well_ring, bridge, gate_y):
    wires = route.wires
    via1_inset = kit.rule("via1.size") / 2 + kit.rule("met1.via1_enclosure_end")
    loads = [ends(pins) for pins in pullup.loads]
    count = len(loads)

    def drain_side(index):
        """0 for left, 1 for right; the last load's drain, ENB, is on the right."""
        return 1 - (count - 1 - index) % 2

    # IBIAS
    # the bridge of MB and MT goes on to MEN's gate strap
    route.metal("met1", (bridge[2] - kit.grid, bridge[1], pullup.sense["gate"][0][2], bridge[3]))

    # VSS
    # MEN's source runs down to the ring and MIN's out to its side; the load gates rise to its top on met2
    source = ends(pullup.sense)[0]
    route.metal("met1", (source[0], guard.inner[1] - kit.grid, source[2], source[1] + kit.grid))
    source = ends(pullup.inverter_n)[1]
    route.metal("met1", (source[0], source[1], guard.inner[2] + kit.grid, source[3]))
    vss_x = pullup.vss_x(kit, wires)
    straps = [pins["gate"][0] for pins in pullup.loads]
    for strap in straps:
        route.via1(vss_x, route.middle(strap)[1])
    ring_y = snap(kit, guard.outer[3] - guard.width / 2)
    route.via1(vss_x, ring_y)
    route.riser(vss_x, route.middle(straps[-1])[1], ring_y)

    # VIN
    # MEL_1's source reaches the n-tap ring at its own side, MIP's and MPU's sources drop to its bottom
    if drain_side(0) == 0:
        source = loads[0][1]
        route.metal("met1", (source[0], source[1], well_ring.inner[2] + kit.grid, source[3]))
    else:
        source = loads[0][0]
        route.metal("met1", (well_ring.inner[0] - kit.grid, source[1], source[2], source[3]))
    for pins in (pullup.inverter_p, pullup.switch):
        source = ends(pins)[1]
        route.metal("met1", (source[0], well_ring.inner[1] - kit.grid, source[2], source[1] + kit.grid))

    # EL NODES
    # each drain meets the source of the load below at the same end, on met2 over the gate strap between
    for index in range(count - 1):
        side = drain_side(index)
        upper, lower = loads[index][side], loads[index + 1][side]
        x = route.middle(upper)[0]
        route.via1(x, route.middle(upper)[1])
        route.via1(x, route.middle(lower)[1])
        route.riser(x, route.middle(upper)[1], route.middle(lower)[1])

    # ENB
    # one riser from the last load's drain through both inverter straps down to MEN's drain level
    enb_x = pullup.enb_x
    top_y = route.middle(loads[-1][1])[1]
    route.via1(enb_x, top_y)
    for pins in (pullup.inverter_p, pullup.inverter_n):
        route.via1(enb_x, route.middle(pins["gate"][0])[1])
    drain = ends(pullup.sense)[1]
    x, y = centre(drain), drain[1] + via1_inset
    route.via1(x, y)
    route.run(y, x, enb_x)
    route.riser(enb_x, y, top_y)

    # PUG
    # MIN's and MIP's drains share a riser, which turns left on met2 to MPU's gate strap
    lower, upper = ends(pullup.inverter_n)[0], ends(pullup.inverter_p)[0]
    x = centre(upper)
    route.via1(x, route.middle(lower)[1])
    route.via1(x, route.middle(upper)[1])
    level = route.middle(pullup.inverter_p["gate"][0])[1]
    route.riser(x, route.middle(lower)[1], level)
    strap_x = route.middle(pullup.switch["gate"][0])[0]
    route.via1(strap_x, level)
    route.run(level, strap_x, x)

    # GATE
    # MPU's drain drops on met2 to the GATE bar
    drain = ends(pullup.switch)[0]
    x, y = centre(drain), drain[1] + via1_inset
    route.via1(x, y)
    route.riser(x, y, gate_y)
    route.cut("via2", x, gate_y)


def turned(box):
    """A box of a device's own frame, turned a quarter counter-clockwise about its origin."""
    x0, y0, x1, y1 = box
    return (-y1, x0, -y0, x1)


@dataclass(frozen=True)
class Sense:
    """Terminals of the placed MS, whose finger lies along x with the gate strap at its left end."""

    gate: tuple  # the strap
    track: tuple  # lower stripe
    vin: tuple  # upper stripe
    box: tuple  # diffusion and terminals
    diffusion: tuple
    stack_x: float  # TRACK's via stack on the lower stripe, clear of the GATE riser and of met2 crossing MS

    @property
    def riser_x(self):
        return centre(self.gate)


def place_sense(top, kit, device, base, right, limit, blockers, crossing):
    """MS turned a quarter, with its outline's bottom at base and its right edge at most right, and its gate strap
    at or left of limit, clear of the met2 risers at blockers; crossing are the risers that pass over MS."""
    clear = Wires.of(kit).riser + kit.rule("met2.space")
    shape = turned(outline(kit, device))
    strap = turned(device.terminals["gate"][0])
    offset = centre(strap)
    x = snap(kit, min(limit, right - (shape[2] - offset)))
    while any(abs(x - blocker) < clear - 1e-9 for blocker in blockers):
        x = snap(kit, min(blocker for blocker in blockers if abs(x - blocker) < clear - 1e-9) - clear)
    at = (snap(kit, x - offset), snap(kit, base - shape[1]))
    top.add(gdstk.Reference(device.cell, at, rotation=math.pi / 2))

    def place(box):
        return tuple(round(value, 6) for value in moved(turned(box), *at))

    # the finger is symmetric, so its lower stripe can be the drain
    track = place(device.terminals["source"][0])
    stack_x = snap(kit, max(track[0] + kit.rule("via1.size") / 2 + kit.rule("met1.via1_enclosure_end"), x + clear))
    while any(abs(stack_x - riser) < clear - 1e-9 for riser in crossing):
        stack_x = snap(kit, max(riser for riser in crossing if abs(stack_x - riser) < clear - 1e-9) + clear)
    if stack_x + clear > track[2]:
        raise LayoutError(f"MS of {device.finger_width:g} um leaves no room for TRACK's via beside the met2 over it")
    return Sense(gate=place(device.terminals["gate"][0]), track=track, vin=place(device.terminals["drain"][0]),
                 box=place(content(device)), diffusion=place(device.active), stack_x=stack_x)


def one_finger_devices(kit, part, roles, prefix):
    """{role: drawn device} of a part's one-finger devices, none for a part that the block lacks."""
    if part is None:
        return {}
    found = {}
    for role in roles:
        device = getattr(part, role)
        found[role] = draw_mosfet(kit, device.kind, device.finger_width, device.l, 1, taps=(), name=f"{prefix}_{role}")
    return found


def draw_ota(ldo, kit):
    """The OTA cell in a p-tap guard ring on VSS, with its ports on met1 to met3 at the ring."""
    ota = ldo.ota
    check_sizes(ota)
    name = f"{ldo.name}_ota"
    top = gdstk.Cell(name)
    route = Router(top, kit)
    wires = route.wires
    island = kit.rule("diff.space")

    # DEVICES
    finger = draw_mosfet(kit, ota.input_pair.kind, ota.input_pair.finger_width, ota.input_pair.l, 1, taps=(),
                         name=f"{name}_pair")
    mirror = draw_mosfet(kit, ota.mirror.kind, ota.mirror.finger_width, ota.mirror.l, 2 * ota.mirror.nf,
                         dummies=ota.dummies, taps=(), name=f"{name}_mirror")
    bias = draw_mosfet(kit, ota.bias.kind, ota.bias.finger_width, ota.bias.l, ota.bias.nf, taps=(),
                       name=f"{name}_bias")
    tail = draw_mosfet(kit, ota.tail.kind, ota.tail.finger_width, ota.tail.l, ota.tail.nf, taps=(),
                       name=f"{name}_tail")
    drawn = one_finger_devices(kit, ota.pullup, PULLUP_ROLES, name)
    tracking = one_finger_devices(kit, ota.tracking, TRACKING_ROLES, f"{name}_tracking")

    # TAIL ROW
    # MB sits left of MT and MEN right of it, all with their gate straps level, ready for the IBIAS bridge; MSD and
    # MSM of the tracking stand left of MB
    tail_gate = tail.terminals["gate"][0]
    roles = pair_roles(ota.input_pair.nf)
    pitch = finger.active[2] + island
    tap_width = kit.rule("licon.size") + 2 * kit.rule("tap.licon_enclosure")
    tap_gap = tap_space(kit, "n")
    extra = 2 * tap_gap + tap_width - island  # a p-tap column between two blocks takes the place of one gap
    after_tap = [index > 1 and role == "A" and roles[index - 1] == "A" for index, role in enumerate(roles)]
    finger_x = [index * pitch + extra * sum(after_tap[:index + 1]) for index in range(len(roles))]
    pair_width = len(roles) * pitch - island + extra * sum(after_tap)
    row_devices = [bias, tail] + ([drawn["sense"]] if drawn else [])
    if tracking:
        row_devices = [tracking["diode"], tracking["mirror"]] + row_devices
    row_width = sum(device.active[2] for device in row_devices) + island * (len(row_devices) - 1)
    x = snap(kit, (pair_width - row_width) / 2)
    if tracking:
        # MSD and MSM move MT along the row, and a drain riser of MT or MSM that lands beside a TAIL riser of the
        # pair would leave a met2 notch at the TAIL run, so the row slides until each is clear or on one
        clear = wires.riser + kit.rule("met2.space")
        risers, left = [], 0.0
        for device in row_devices:
            if device is tail or device is tracking["mirror"]:
                risers += [left + centre(drain) for drain in device.terminals["drain"]]
            left += device.active[2] + island
        x = row_start(kit, x, risers, tail_columns(kit, finger, finger_x, roles, after_tap), clear)
    row_pins, row_boxes = [], []
    for device in row_devices:
        at = (x, snap(kit, tail_gate[1] - device.terminals["gate"][0][1]))
        row_pins.append(device.place(top, *at))
        row_boxes.append(moved(device.active, *at))
        x = snap(kit, x + device.active[2] + island)
    first = 2 if tracking else 0
    bias_pins, tail_pins = row_pins[first:first + 2]
    diode_pins, copy_pins = row_pins[:2] if tracking else (None, None)
    row = bounds(row_boxes)

    # PAIR ROW
    # One finger per diffusion, so that every finger of M1 and M2 sees the same edges. A p-tap column between
    # two blocks keeps every finger within the 15 um latch-up reach of a tap (Magic's LU.2), which the guard ring
    # alone does not give a long row of tall fingers.
    pair_y = snap(kit, max([pins["gate"][0][3] for pins in row_pins] + [row[3]]) + TAIL_CHANNEL)
    height = finger.active[3]
    fingers, taps = [], []
    for index, (left_net, right_net) in enumerate(pair_nets(roles)):
        pins = finger.place(top, finger_x[index], pair_y)
        left, right = sorted(pins["source"] + pins["drain"])
        fingers.append({"role": roles[index], "stripes": [(left_net, left), (right_net, right)], "gate": pins["gate"][0],
                        "after_tap": after_tap[index]})
        if after_tap[index]:
            # the column reaches down to the tap strip under the pair, so that their implants merge
            x = snap(kit, finger_x[index] - tap_gap - tap_width)
            column = (x, snap(kit, pair_y - tap_gap), x + tap_width, pair_y + height)
            rect(top, kit, "tap", *column)
            rect(top, kit, "psdm", *grow(column, kit.rule("implant.tap_enclosure")))
            licon_x = x + (tap_width - kit.rule("licon.size")) / 2
            taps.append(contact_column(top, kit, licon_x, pair_y, pair_y + height, kit.rule("tap.licon_enclosure"))[1])
    pair = (0.0, pair_y, pair_width, pair_y + height)

    # the implants cover each stretch of a row whole, so that no notch is left between its diffusions
    starts = [0.0] + [finger_x[index] for index in range(len(roles)) if after_tap[index]]
    stops = [finger_x[index - 1] + finger.active[2] for index in range(len(roles)) if after_tap[index]] + [pair_width]
    for diffusion in [(x0, pair_y, x1, pair[3]) for x0, x1 in zip(starts, stops)] + [row]:
        rect(top, kit, "nsdm", *grow(diffusion, kit.rule("implant.diff_enclosure")))
        rect(top, kit, "hvntm", *grow(diffusion, kit.rule("hvntm.diff_enclosure")))

    # PAIR STRIPES
    # neighbouring stripes of one net join across the diffusion gap, never across a tap column
    stripes = [(net, box, one["after_tap"] and side == 0) for one in fingers
               for side, (net, box) in enumerate(one["stripes"])]
    groups, joins = join_stripes(stripes)
    for box in joins:
        route.metal("met1", box)
    by_net = {}
    for net, box in groups:
        by_net.setdefault(net, []).append(box)

    # gates: the two B straps of a block join on met1, every A strap through met3
    straps = {role: [one["gate"] for one in fingers if one["role"] == role] for role in "ABD"}
    for index in range(0, len(straps["B"]), 2):
        route.metal("met1", bounds(straps["B"][index:index + 2]))
    strap_y = route.middle(straps["A"][0])[1]

    # UPPER CHANNEL
    # met3 bars above the pair's gate straps: VFB on the straps, then VREF, GATE and D1
    vfb_y = strap_y
    vref_y, gate_y, d1_y = (snap(kit, strap_y + step * wires.pitch) for step in (1, 2, 3))
    via1_inset = kit.rule("via1.size") / 2 + kit.rule("met1.via1_enclosure_end")

    # MIRROR
    # Its stripes alternate drain and VIN from a drain at the left, and the drains alternate M3 and M4, so each
    # device has nf fingers. The middle M4 drain lies straight above the pair's middle GATE stripe.
    gate_risers = [route.middle(box)[0] for box in by_net["GATE"]]
    gate_x = gate_risers[len(gate_risers) // 2]
    mirror_stripes = sorted(mirror.terminals["source"] + mirror.terminals["drain"])
    mirror_drains = {"D1": mirror_stripes[0::4], "GATE": mirror_stripes[2::4]}
    column = mirror_drains["GATE"][len(mirror_drains["GATE"]) // 2]
    mirror_x = snap(kit, gate_x - route.middle(column)[0])
    well_bottom = max(pair[3] + kit.rule("hv.ndiff_nwell_space"), d1_y + wires.pitch / 2)
    mirror_content = content(mirror)
    width = ring_width(kit)
    mirror_y = snap(kit, well_bottom + kit.rule("nwell.hv_ntap_enclosure") + width + MIRROR_CLEARANCE
                    - mirror_content[1])
    mirror_pins = mirror.place(top, mirror_x, mirror_y)
    mirror_box = moved(mirror_content, mirror_x, mirror_y)
    mirror_drains = {net: [moved(box, mirror_x, mirror_y) for box in boxes] for net, boxes in mirror_drains.items()}
    mirror_sources = [moved(box, mirror_x, mirror_y) for box in mirror_stripes[1::2]]
    mirror_left, mirror_right = mirror_drains["D1"][0], moved(column, mirror_x, mirror_y)
    mirror_gate = moved(mirror.terminals["gate"][0], mirror_x, mirror_y)

    # PULL-UP
    # its PMOS devices share the mirror's well, and MIN stands below the well at the right
    well_content = mirror_box
    pullup = None
    if drawn:
        risers = [route.middle(box)[0] for box in by_net["D1"]] + gate_risers
        mirror_top = moved(outline(kit, mirror), mirror_x, mirror_y)[3]
        pullup = place_pullup(top, kit, drawn, ota.pullup.stack, row_pins[first + 2], mirror_box, mirror_gate,
                              mirror_top, pair, max(risers))
        well_content = bounds([mirror_box, pullup.pmos])

    # TRACKING SENSE
    # MS lies turned along x above the mirror and left of the loads, so that a finger of 50 um does not make the
    # well taller; its GATE riser drops left of M3's first drain and clear of the pair's D1 and GATE risers
    sense = None
    if tracking:
        clear = wires.riser + kit.rule("met2.space")
        limit = route.middle(mirror_left)[0] - clear
        blockers = [route.middle(box)[0] for box in by_net["D1"]] + gate_risers
        crossing = []
        length = -turned(outline(kit, tracking["sense"]))[0]
        if pullup is None:
            base, right = snap(kit, moved(outline(kit, mirror), mirror_x, mirror_y)[3] + row_gap(kit)), math.inf
        else:
            gap = max(kit.rule("diff.space"), kit.rule("implant.space") + 2 * kit.rule("implant.diff_enclosure"))
            base, right = pullup.stack[1], pullup.stack[0] - gap
            if ota.pullup.stack < 2 or right - length < well_content[0]:
                # Beside the loads MS would widen the well, or lie across the VIN strap of a lone load, so it goes
                # above them, no further right than the well or the pair. Its GATE riser then passes the loads' met2
                # and the VSS riser of their gates passes MS.
                base, right = snap(kit, pullup.stack[3] + row_gap(kit)), max(well_content[2], pair[2])
                crossing = [pullup.vss_x(kit, wires)]
                blockers += crossing + [centre(box) for pins in pullup.loads for box in ends(pins)]
        sense = place_sense(top, kit, tracking["sense"], base, right, limit, blockers, crossing)
        well_content = bounds([well_content, sense.box])
    well_ring = tap_ring(top, kit, "n", grow(well_content, MIRROR_CLEARANCE + width))
    inside = [grow(pair, RING_CLEARANCE), grow(row, RING_CLEARANCE), grow(well_ring.extent, NWELL_CLEARANCE)]
    if sense is not None:
        # TRACK runs down on met2 left of the pair and the row, on its own side of the ring
        if farthest([sense.diffusion], well_ring.inner, []) > LATCHUP_REACH:
            raise LayoutError(f"MS is out of the {LATCHUP_REACH:g} um latch-up reach of the n-tap ring")
        track_x = snap(kit, min(pair[0] - RING_CLEARANCE, row[0] - RING_CLEARANCE, sense.riser_x - clear))
        track_y = snap(kit, route.middle(bias_pins["gate"][0])[1] - wires.pitch)
        sense_y = route.middle(sense.track)[1]
        inside.append(grow((track_x, track_y, track_x, sense_y), RING_CLEARANCE))
    if drawn:
        # the right dummy's gate strap runs out to the guard ring under MIN
        floor = max(one["gate"][3] for one in fingers) + kit.rule("met1.space")
        pins, box = place_inverter_n(top, kit, drawn["inverter_n"], pullup, well_ring.extent, floor)
        pullup = dataclasses.replace(pullup, inverter_n=pins)
        inside.append(grow(box, RING_CLEARANCE))

    # GUARD RING
    guard = tap_ring(top, kit, "p", grow(bounds(inside), width))
    edge = guard.extent

    # VSS
    # sources of MT and MB run down to the ring, the pair's dummies out to its sides
    for pins in (bias_pins, tail_pins) + ((diode_pins, copy_pins) if tracking else ()):
        for source in pins["source"]:
            route.metal("met1", (source[0], guard.inner[1] - kit.grid, source[2], source[1] + kit.grid))
    for one in fingers:
        if one["role"] != "D":
            continue
        (_, left), (_, right) = one["stripes"]
        gate = one["gate"]
        mid = (pair[1] + pair[3]) / 2
        half = wires.bar / 2
        if left[0] < pair_width / 2:
            route.metal("met1", (guard.inner[0] - kit.grid, mid - half, right[2], mid + half))
            route.metal("met1", (guard.inner[0] - kit.grid, gate[1], gate[2], gate[3]))
        else:
            route.metal("met1", (left[0], mid - half, guard.inner[2] + kit.grid, mid + half))
            route.metal("met1", (gate[0], gate[1], guard.inner[2] + kit.grid, gate[3]))
    port(top, kit, "met1", "VSS", guard.sides[0])

    # LATCH-UP
    # Where the ring leaves a pair finger out of reach, or tap columns stand in the row, a p-tap strip runs under
    # the pair with its met1 out to both sides of the ring, and the columns drop to it.
    diffusions = [(x, pair_y, x + finger.active[2], pair[3]) for x in finger_x]
    columns = [centre(column) for column in taps]
    strip_top = snap(kit, pair_y - tap_gap)
    strip = None
    crowded = bool(tracking) and row_reach(row_boxes, guard.inner) > LATCHUP_REACH
    if taps or crowded or farthest(diffusions, guard.inner, columns) > LATCHUP_REACH:
        lowest = min(box[1] for one in fingers for _, box in one["stripes"])
        strip = (0.0, snap(kit, strip_top - tap_width), pair_width, strip_top)
        if tracking:
            # over the whole row too, which MSD and MSM can make wider than the pair
            strip = (min(strip[0], row[0]), strip[1], max(strip[2], row[2]), strip[3])
        bar = tap_strip(top, kit, strip, (guard.inner[0] - kit.grid, guard.inner[2] + kit.grid))
        if bar[3] + kit.rule("met1.space") > lowest + 1e-9:
            raise LayoutError("the tap strip under the pair comes too close to the pair's met1")
        for column in taps:
            route.metal("met1", (column[0], bar[1], column[2], column[1] + kit.grid))
        if farthest(diffusions, guard.inner, columns, strip_top) > LATCHUP_REACH:
            raise LayoutError(f"pair fingers {height:g} um tall are out of the {LATCHUP_REACH:g} um latch-up reach of "
                              f"the tap strip under them; take more fingers")
    if tracking and row_reach(row_boxes, guard.inner, strip) > LATCHUP_REACH:
        raise LayoutError(f"the tail row is out of the {LATCHUP_REACH:g} um latch-up reach of the guard ring and the "
                          f"tap strip; take narrower tracking devices")

    # VIN
    # the mirror's sources and dummies run to the n-tap ring, which goes up to the top edge on met2
    for source in mirror_sources:
        route.metal("met1", (source[0], well_ring.inner[1] - kit.grid, source[2], source[1] + kit.grid))
    dummies = sorted(box for box in mirror_pins["body"] if box[3] - box[1] > box[2] - box[0])
    first, last = dummies[0], dummies[-1]
    route.metal("met1", (well_ring.inner[0] - kit.grid, first[1], first[2], first[1] + wires.bar))
    link = (last[0], last[1], well_ring.inner[2] + kit.grid, last[1] + wires.bar)
    if pullup is not None and pullup.low < link[3] + kit.rule("met1.space") - 1e-9:
        # MPU and MIP hang down to the link that would pass under them, so the dummy drops to the ring's bottom
        link = (last[0], well_ring.inner[1] - kit.grid, last[2], last[1] + kit.grid)
    route.metal("met1", link)
    if sense is not None:
        route.metal("met1", (sense.vin[2] - wires.bar, sense.vin[1], sense.vin[2], well_ring.inner[3] + kit.grid))
    vin_x = snap(kit, (well_ring.outer[0] + well_ring.outer[2]) / 2)
    if pullup is not None and abs(vin_x - pullup.vss_x(kit, wires)) < wires.riser + kit.rule("met2.space"):
        # the load gates' VSS riser crosses the n-tap ring there, so VIN rises beside it
        vin_x = snap(kit, pullup.vss_x(kit, wires) + wires.riser + kit.rule("met2.space"))
    vin_y = snap(kit, well_ring.outer[3] - width / 2)
    route.via1(vin_x, vin_y)
    route.riser(vin_x, vin_y, edge[3])
    port(top, kit, "met2", "VIN", (vin_x - wires.riser / 2, edge[3] - PIN_LENGTH, vin_x + wires.riser / 2, edge[3]))

    # D1
    # the mirror's gate strap joins M3's drains on met1; the A fingers' outer stripes rise to the D1 bar
    for drain in mirror_drains["D1"]:
        route.metal("met1", (min(drain[0], mirror_gate[2] - wires.bar), drain[3] - kit.grid,
                             max(drain[2], mirror_gate[0] + wires.bar), mirror_gate[3]))
    d1_x = []
    for box in by_net["D1"]:
        x = route.middle(box)[0]
        route.via1(x, box[3] - via1_inset)
        route.riser(x, box[3] - via1_inset, d1_y)
        route.cut("via2", x, d1_y)
        d1_x.append(x)
    x = route.middle(mirror_left)[0]
    route.via1(x, mirror_left[1] + via1_inset)
    route.riser(x, d1_y, mirror_left[1] + via1_inset)
    route.cut("via2", x, d1_y)
    d1_x.append(x)
    route.bar(d1_y, min(d1_x) - route.reach(), max(d1_x) + route.reach())

    # GATE
    # the pair's GATE stripes rise to the GATE bar, which leaves to the right edge on met3, and the middle one
    # goes on to an M4 drain; a met2 run joins M4's drains along their lower ends
    drain_y = mirror_right[1] + via1_inset
    for x, stripe in zip(gate_risers, by_net["GATE"]):
        route.via1(x, stripe[3] - via1_inset)
        route.riser(x, stripe[3] - via1_inset, drain_y if x == gate_x else gate_y)
        route.cut("via2", x, gate_y)
    drains = [route.middle(box)[0] for box in mirror_drains["GATE"]]
    for x in drains:
        route.via1(x, drain_y)
    if len(drains) > 1:
        route.run(drain_y, min(drains), max(drains))
    if sense is not None:
        strap_mid = route.middle(sense.gate)[1]
        route.via1(sense.riser_x, strap_mid)
        route.riser(sense.riser_x, strap_mid, gate_y)
        route.cut("via2", sense.riser_x, gate_y)
    gate_left = min(gate_risers + ([sense.riser_x] if sense is not None else []))
    port(top, kit, "met3", "GATE", route.bar(gate_y, gate_left - route.reach(), edge[2]))

    # VFB AND VREF
    # the gate vias sit at the TAIL end of their straps, clear of the D1 and GATE risers
    vias = {}
    for one in fingers:
        strap = one["gate"]
        inset = wires.riser / 2
        x = strap[0] + inset if one["stripes"][0][0] == "TAIL" else strap[2] - inset
        vias.setdefault(one["role"], []).append(snap(kit, x))
    vfb_x = vias["A"]
    for x in vfb_x:
        route.stack(x, vfb_y)
    port(top, kit, "met3", "VFB", route.bar(vfb_y, edge[0], max(vfb_x) + route.reach()))
    vref_x = vias["B"][0::2]
    for x in vref_x:
        route.via1(x, strap_y)
        route.riser(x, strap_y, vref_y)
        route.cut("via2", x, vref_y)
    port(top, kit, "met3", "VREF", route.bar(vref_y, min(vref_x) - route.reach(), edge[2]))

    # TAIL
    # the pair's TAIL stripes drop to a met2 run under the pair, which MT's drain rises to
    tail_strap = tail_pins["gate"][0]
    run_y = snap(kit, (tail_strap[3] + pair[1]) / 2)
    run_x = []
    for box in by_net["TAIL"]:
        x = route.middle(box)[0]
        route.via1(x, box[1] + via1_inset)
        route.riser(x, box[1] + via1_inset, run_y)
        run_x.append(x)
    for drain in tail_pins["drain"] + (copy_pins["drain"] if tracking else []):
        x = route.middle(drain)[0]
        route.via1(x, drain[3] - via1_inset)
        route.riser(x, drain[3] - via1_inset, run_y)
        run_x.append(x)
    route.run(run_y, min(run_x), max(run_x))

    # IBIAS
    # MB's drains join its gate, the two gate straps join on met1, and a met3 bar leaves to the left edge
    bias_strap = bias_pins["gate"][0]
    for drain in bias_pins["drain"]:
        route.metal("met1", (drain[0], drain[3] - kit.grid, drain[2], bias_strap[3]))
    bridge = route.metal("met1", (bias_strap[0], bias_strap[1], tail_strap[2], bias_strap[3]))
    ibias_x, ibias_y = route.middle((bias_strap[2], bridge[1], tail_strap[0], bridge[3]))
    route.stack(ibias_x, ibias_y)
    port(top, kit, "met3", "IBIAS", route.bar(ibias_y, edge[0], ibias_x + route.reach()))

    # TRACK
    # MSD's drain joins its gate and MSM's gate on met1, and a met3 bar under the IBIAS bar takes it to the riser
    # left of the pair, which rises to a met3 bar from MS's lower stripe
    if sense is not None:
        diode_strap = diode_pins["gate"][0]
        for drain in diode_pins["drain"]:
            route.metal("met1", (drain[0], drain[3] - kit.grid, drain[2], diode_strap[3]))
        route.metal("met1", (diode_strap[0], diode_strap[1], copy_pins["gate"][0][2], diode_strap[3]))
        diode_x = route.middle(diode_pins["drain"][0])[0]
        route.stack(diode_x, track_y)
        route.bar(track_y, track_x - route.reach(), diode_x + route.reach())
        route.cut("via2", track_x, track_y)
        route.riser(track_x, track_y, sense_y)
        route.cut("via2", track_x, sense_y)
        route.stack(sense.stack_x, sense_y)
        route.bar(sense_y, track_x - route.reach(), sense.stack_x + route.reach())

    if pullup is not None:
        route_pullup(route, kit, pullup, guard, well_ring, bridge, gate_y)

    shift(top, -edge[0], -edge[1])
    return top
