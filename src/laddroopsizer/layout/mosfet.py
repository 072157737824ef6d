import math
from dataclasses import dataclass, field

import gdstk

from .shapes import LayoutError, rect, snap
from .vias import cut_row

IMPLANTS = {"p": ("psdm", "nsdm"), "n": ("nsdm", "psdm")}  # diffusion, tap
SIDES = ("left", "right")


@dataclass(frozen=True)
class MosfetCell:
    cell: gdstk.Cell
    kind: str
    finger_width: float
    length: float
    fingers: int
    dummies: int
    active: tuple  # diffusion and taps, (x0, y0, x1, y1)
    terminals: dict = field(repr=False)  # source, drain, gate, body: met1 boxes

    def place(self, parent, x, y):
        """Reference the device in parent with its origin at (x, y); returns the terminals moved there."""
        parent.add(gdstk.Reference(self.cell, (x, y)))
        moved = {}
        for net, boxes in self.terminals.items():
            moved[net] = [(round(x0 + x, 6), round(y0 + y, 6), round(x1 + x, 6), round(y1 + y, 6)) for x0, y0, x1, y1 in boxes]
        return moved


def up(kit, value):
    return math.ceil(round(value / kit.grid, 6)) * kit.grid


def on_grid(kit, box):
    return tuple(round(snap(kit, value), 6) for value in box)


def grown(box, distance):
    x0, y0, x1, y1 = box
    return (x0 - distance, y0 - distance, x1 + distance, y1 + distance)


def widened(kit, box, least):
    """The box grown about its centre to at least least on each side."""
    x0, y0, x1, y1 = box
    dx = up(kit, max(0.0, least - (x1 - x0)) / 2)
    dy = up(kit, max(0.0, least - (y1 - y0)) / 2)
    return (x0 - dx, y0 - dy, x1 + dx, y1 + dy)


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def stretched(kit, start, end, least):
    """A span grown about its centre to at least least long."""
    grow = up(kit, max(0.0, least - (end - start)) / 2)
    return start - grow, end + grow


def check_size(kit, device, finger_width, length, fingers, dummies):
    least_width = max(device.wmin, kit.rule("diff.width"))
    for name, value, least in (("finger width", finger_width, least_width), ("length", length, device.lmin)):
        if not isinstance(value, (int, float)) or value < least - 1e-9:
            raise LayoutError(f"{device.kind} {name} {value} um is below the kit's {least} um")
        if not kit.on_grid(value):
            raise LayoutError(f"{device.kind} {name} {value} um is off the {kit.grid} um grid")
    for name, value, least in (("fingers", fingers, 1), ("dummies", dummies, 0)):
        if not isinstance(value, int) or isinstance(value, bool) or value < least:
            raise LayoutError(f"{name} must be a whole number of at least {least}, not {value!r}")


def contact_column(cell, kit, x0, y0, y1, enclosure):
    """licon, li, mcon and a via-wide met1 stripe over a contact column from y0 to y1; returns (li box, met1 box)."""
    licon, mcon = kit.rule("licon.size"), kit.rule("mcon.size")
    rows = cut_row(kit, "licon", y0 + enclosure, y1 - enclosure)
    if not rows:
        raise LayoutError(f"no licon fits in a {y1 - y0:.3f} um column")
    for y in rows:
        rect(cell, kit, "licon", x0, y, x0 + licon, y + licon)

    # LI
    over = kit.rule("li.licon_enclosure")
    li_y0, li_y1 = stretched(kit, rows[0] - over, rows[-1] + licon + over, kit.rule("li.area") / licon + kit.grid)
    rect(cell, kit, "li", x0, li_y0, x0 + licon, li_y1)

    # MCON AND MET1
    middle = x0 + licon / 2
    width = max(mcon + 2 * kit.rule("met1.mcon_enclosure"), kit.rule("via1.size") + 2 * kit.rule("met1.via1_enclosure"))
    rows = cut_row(kit, "mcon", li_y0, li_y1)
    for y in rows:
        rect(cell, kit, "mcon", middle - mcon / 2, y, middle + mcon / 2, y + mcon)
    over = kit.rule("met1.mcon_enclosure_end")
    m1_y0, m1_y1 = stretched(kit, rows[0] - over, rows[-1] + mcon + over, kit.rule("met1.area") / width + kit.grid)
    left = snap(kit, middle - width / 2)
    metal = (left, m1_y0, left + width, m1_y1)
    rect(cell, kit, "met1", *metal)
    return (x0, li_y0, x0 + licon, li_y1), metal


def island(kit, x, fingers, length):
    """Columns (x0, x1, licon x0) and gates (x0, x1) of one diffusion of fingers, from its left edge at x."""
    licon, space = kit.rule("licon.size"), kit.rule("licon.gate_space")
    inner = max(2 * space + licon, kit.rule("poly.space"))
    end = max(kit.rule("gate.diff_extension"), space + licon + kit.rule("diff.licon_enclosure"))
    columns, gates = [(x, x + end, x + end - space - licon)], []
    position = x + end
    for index in range(fingers):
        gates.append((position, position + length))
        position += length
        last = index == fingers - 1
        width = end if last else inner
        columns.append((position, position + width, position + space))
        position += width
    return columns, gates


def tap_space(kit, polarity):
    """Gap between the diffusion and a tap column, each under its own implant."""
    space = kit.rule("diff.tap_space" if polarity == "p" else "hv.ndiff_ptap_space")
    return max(space, kit.rule("implant.diff_enclosure") + kit.rule("implant.tap_enclosure"))


def draw_mosfet(kit, kind, finger_width, length, fingers, dummies=0, taps=SIDES, name=None):
    """A thick-oxide MOSFET of fingers in one diffusion, sources and drains alternating from a source on the left.

    Dummy fingers sit in diffusions of their own at each end with gate, sides and body on the body net. A tap
    column on each side in taps holds the body. The origin is the lower left of the leftmost tap or diffusion.
    """
    device = kit.device(kind)
    if device.family != "mosfet" or not device.thick_oxide:
        raise LayoutError(f"the MOSFET primitive draws thick-oxide devices, not {kind}")
    check_size(kit, device, finger_width, length, fingers, dummies)
    if not set(taps) <= set(SIDES):
        raise LayoutError(f"taps are drawn on the sides {SIDES}, not {tuple(taps)}")
    polarity = device.polarity
    diffusion_implant, tap_implant = IMPLANTS[polarity]
    width = finger_width
    sides = "".join(side[0] for side in taps)
    name = name or f"{kind}_w{width:g}_l{length:g}_nf{fingers}_d{dummies}_t{sides}".replace(".", "p")
    cell = gdstk.Cell(name)
    terminals = {"source": [], "drain": [], "gate": [], "body": []}

    # PLACEMENT
    licon = kit.rule("licon.size")
    tap_width = licon + 2 * kit.rule("tap.licon_enclosure")
    gap = tap_space(kit, polarity)
    x = tap_width + gap if "left" in taps else 0.0
    islands = []
    for role, count in (("left", dummies), ("main", fingers), ("right", dummies)):
        if count:
            columns, gates = island(kit, x, count, length)
            islands.append((role, columns, gates))
            x = columns[-1][1] + kit.rule("diff.space")
    diffusion_right = islands[-1][1][-1][1]
    tap_columns = {}
    if "left" in taps:
        tap_columns["left"] = 0.0
    if "right" in taps:
        tap_columns["right"] = diffusion_right + gap

    # DIFFUSION, SOURCES AND DRAINS
    tops, dummy_metal = [], {"left": [], "right": []}
    for role, columns, gates in islands:
        rect(cell, kit, "diff", columns[0][0], 0, columns[-1][1], width)
        for index, (_, _, contact) in enumerate(columns):
            li, metal = contact_column(cell, kit, contact, 0, width, kit.rule("diff.licon_enclosure_end"))
            if role == "main":
                terminals[("source", "drain")[index % 2]].append(metal)
            else:
                dummy_metal[role].append(metal)
            tops.append((li[3], metal[3]))

    # TAPS
    tap_metal = {}
    for side, tap_x in tap_columns.items():
        rect(cell, kit, "tap", tap_x, 0, tap_x + tap_width, width)
        li, metal = contact_column(cell, kit, tap_x + (tap_width - licon) / 2, 0, width, kit.rule("tap.licon_enclosure"))
        tap_metal[side] = metal
        tops.append((li[3], metal[3]))

    # GATE ROW
    # The poly contacts sit above the diffusion, clear of it, of the contact columns' li and of their met1.
    licon_space = kit.rule("licon.poly_pdiff_space") if polarity == "p" else kit.rule("licon.poly_diff_space")
    row = up(kit, max(
        width + licon_space,
        width + kit.rule("poly.diff_space") + kit.rule("poly.licon_enclosure_end"),
        max(li for li, _ in tops) + kit.rule("li.space") + kit.rule("li.licon_enclosure"),
        max(metal for _, metal in tops) + kit.rule("met1.space") + kit.rule("met1.mcon_enclosure_end"),
    ))
    poly_over = kit.rule("poly.licon_enclosure_end")
    strap_y0 = row - kit.rule("met1.mcon_enclosure_end")
    strap_y1 = strap_y0 + max(licon + 2 * kit.rule("met1.mcon_enclosure_end"),
                              kit.rule("via1.size") + 2 * kit.rule("met1.via1_enclosure_end"))
    gate_licons = []
    for role, columns, gates in islands:
        bar = (gates[0][0], row - poly_over, gates[-1][1], row + licon + poly_over)
        for x0, x1 in gates:
            rect(cell, kit, "poly", x0, -kit.rule("gate.endcap"), x1, bar[3])
        rect(cell, kit, "poly", *bar)
        inset = kit.rule("poly.licon_enclosure")
        columns_x = cut_row(kit, "licon", bar[0] + inset, bar[2] - inset)
        if not columns_x:
            raise LayoutError(f"no poly contact fits on a {length} um gate")
        for x0 in columns_x:
            rect(cell, kit, "licon", x0, row, x0 + licon, row + licon)
        gate_licons += columns_x
        li_over = kit.rule("li.licon_enclosure")
        li = (columns_x[0] - li_over, row - li_over, columns_x[-1] + licon + li_over, row + licon + li_over)
        rect(cell, kit, "li", *li)
        mcon = kit.rule("mcon.size")
        mcons = cut_row(kit, "mcon", li[0], li[2])
        for x0 in mcons:
            rect(cell, kit, "mcon", x0, row, x0 + mcon, row + mcon)
        over = kit.rule("met1.mcon_enclosure_end")
        strap = (min(mcons[0] - over, gates[0][0]), strap_y0, max(mcons[-1] + mcon + over, gates[-1][1]), strap_y1)
        if role == "main":
            rect(cell, kit, "met1", *strap)
            terminals["gate"].append(strap)
            continue

        # dummy gates join their own columns and the tap on their side through one met1 bar
        reach = dummy_metal[role] + ([tap_metal[role]] if role in tap_metal else [])
        rail = (min(box[0] for box in reach + [strap]), strap_y0, max(box[2] for box in reach + [strap]), strap_y1)
        rect(cell, kit, "met1", *rail)
        for box in reach:
            rect(cell, kit, "met1", box[0], box[3] - kit.grid, box[2], strap_y1)
        terminals["body"] += dummy_metal[role] + [rail]

    npc_over = kit.rule("npc.licon_enclosure")
    npc = (min(gate_licons) - npc_over, row - npc_over, max(gate_licons) + licon + npc_over, row + licon + npc_over)
    rect(cell, kit, "npc", *widened(kit, npc, kit.rule("npc.width")))
    terminals["body"] += tap_metal.values()

    # IMPLANTS
    diffusion = (islands[0][1][0][0], 0, diffusion_right, width)
    box = grown(diffusion, kit.rule("implant.diff_enclosure"))
    rect(cell, kit, diffusion_implant, *widened(kit, box, kit.rule("implant.width")))
    for tap_x in tap_columns.values():
        box = grown((tap_x, 0, tap_x + tap_width, width), kit.rule("implant.tap_enclosure"))
        rect(cell, kit, tap_implant, *widened(kit, box, kit.rule("implant.width")))
    if polarity == "n":
        box = grown(diffusion, kit.rule("hvntm.diff_enclosure"))
        rect(cell, kit, "hvntm", *widened(kit, box, kit.rule("hvntm.width")))

    # WELL AND THICK OXIDE
    active = bounds([diffusion] + [(tap_x, 0, tap_x + tap_width, width) for tap_x in tap_columns.values()])
    covered = [grown(active, kit.rule("hvi.tap_enclosure"))]
    if polarity == "p":
        well = grown(active, max(kit.rule("nwell.hv_pdiff_enclosure"), kit.rule("nwell.hv_ntap_enclosure")))
        well = widened(kit, well, kit.rule("nwell.width"))
        rect(cell, kit, "nwell", *well)
        covered.append(well)
    # poly may not cross the HVI edge, so the HVI takes in the gate row too
    poly = (diffusion[0], -kit.rule("gate.endcap"), diffusion[2], row + licon + poly_over)
    rect(cell, kit, "hvi", *widened(kit, bounds(covered + [poly]), kit.rule("hvi.width")))

    terminals = {net: [on_grid(kit, box) for box in boxes] for net, boxes in terminals.items()}
    return MosfetCell(cell=cell, kind=kind, finger_width=width, length=length, fingers=fingers, dummies=dummies,
                      active=on_grid(kit, active), terminals=terminals)
