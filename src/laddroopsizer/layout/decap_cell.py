import math

import gdstk

from ..block import MIM_PLATES
from .mim import draw_mim
from .shapes import LayoutError, label, rect, shift, snap

PORT = 2.0  # um, side of each port tab


def slots(cc_units, vrm_units):
    """{(column, row): array} with CC as a block at the bottom left and C_VRM filling the rest row by row."""
    total = cc_units + vrm_units
    columns = math.ceil(math.sqrt(total))
    rows = math.ceil(total / columns)
    cc_columns = math.ceil(cc_units / rows)
    if cc_columns >= columns:
        raise LayoutError(f"{cc_units} CC units take every column of a {columns} x {rows} array, "
                          f"which leaves C_VRM no slot on the bottom row")
    placed = {(index % cc_columns, index // cc_columns): "CC" for index in range(cc_units)}
    free = [(column, row) for row in range(rows) for column in range(columns) if (column, row) not in placed]
    placed.update(dict.fromkeys(free[:vrm_units], "C_VRM"))
    return placed


def packed_slots(cc_units, vrm_units, cff_units, rows):
    """{(column, row): array} in rows rows: CFF along the top row from the left, CC up each column from the
    bottom left, and C_VRM filling the rest row by row."""
    total = cc_units + vrm_units + cff_units
    columns = math.ceil(total / rows)
    placed = {(index % columns, rows - 1 - index // columns): "CFF" for index in range(cff_units)}
    if (0, 0) in placed:
        raise LayoutError(f"{cff_units} CFF units fill the {columns} x {rows} array down to CC's corner")
    free = [(column, row) for column in range(columns) for row in range(rows) if (column, row) not in placed]
    placed.update(dict.fromkeys(free[:cc_units], "CC"))
    free = [(column, row) for row in range(rows) for column in range(columns) if (column, row) not in placed]
    placed.update(dict.fromkeys(free[:vrm_units], "C_VRM"))
    return placed


def joined(placed, array):
    """Whether the units of one array form one group through their neighbours."""
    units = {slot for slot, one in placed.items() if one == array}
    if not units:
        return True
    seen, stack = set(), [min(units)]
    while stack:
        column, row = stack.pop()
        if (column, row) in seen:
            continue
        seen.add((column, row))
        stack += [slot for slot in ((column + 1, row), (column - 1, row), (column, row + 1), (column, row - 1))
                  if slot in units]
    return seen == units


def gap(kit):
    """capm to capm between neighbouring units.

    Plates of different nets must be capm.2b apart, which also keeps capm 1.34 um from the other net's met3
    (Magic's capm.11). The same gap is kept inside each array, so that any two neighbours may differ.
    """
    least = max(kit.rule("capm.space"), kit.rule("capm.plate_space") + 2 * kit.rule("met3.capm_enclosure"))
    return math.ceil(round(least / kit.grid, 6)) * kit.grid


def bridge(first, second):
    """The box spanning the gap between two neighbouring boxes, as wide as the narrower one."""
    if second[0] >= first[2]:
        return (first[2], max(first[1], second[1]), second[0], min(first[3], second[3]))
    return (max(first[0], second[0]), first[3], min(first[2], second[2]), second[1])


def port(cell, kit, metal, text, box):
    rect(cell, kit, metal, *box)
    rect(cell, kit, f"{metal}_pin", *box)
    label(cell, kit, f"{metal}_label", text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def arrangement(ldo, rows=None):
    """The slots of the decap cell: the first floorplan's square array, or rows rows for the packed one."""
    vrm = ldo.c_vrm.units if ldo.c_vrm is not None else 0
    cff = ldo.cff.units if ldo.cff is not None else 0
    if ldo.floorplan == "channel":
        if ldo.c_vrm is None or ldo.cff is not None:
            raise LayoutError("the channel floorplan draws CC and C_VRM only, with neither CFF nor a missing C_VRM")
        placed = slots(ldo.cc.units, vrm)
    else:
        if rows is None:
            raise LayoutError("the packed decap array needs the row count that the floorplan chooses")
        placed = packed_slots(ldo.cc.units, vrm, cff, rows)
    for array in MIM_PLATES:
        if not joined(placed, array):
            raise LayoutError(f"the {array} units of this arrangement do not form one group")
    if vrm and not any(array == "C_VRM" and row == 0 for (_, row), array in placed.items()):
        raise LayoutError("CC takes every slot of the bottom row, so C_VRM has no VSS tab there")
    return placed


def draw_decap(ldo, kit, rows=None):
    """CC, C_VRM and CFF as one array of MIM units, CC at the lower left; met4 joins the top plates and met3 the
    bottom plates of one net."""
    if ldo.cc is None:
        raise LayoutError("the decap cell needs CC")
    if ldo.rz is not None:
        raise LayoutError("the decap cell draws CC straight to GATE and has no place for RZ")
    name = f"{ldo.name}_decap"
    top = gdstk.Cell(name)

    # UNITS
    caps = {array: cap for array, cap in ldo.mims.items() if cap is not None}
    units = {}
    for array, cap in caps.items():
        size = (cap.w, cap.l)
        if size not in units:
            tag = f"{cap.w:g}x{cap.l:g}".replace(".", "p")
            units[size] = draw_mim(kit, cap.w, cap.l, f"{name}_mim_{tag}")
    spacing = gap(kit)
    pitch_x = snap(kit, max(w for w, _ in units) + spacing)
    pitch_y = snap(kit, max(l for _, l in units) + spacing)

    # ARRAY
    placed = {}
    for (column, row), array in sorted(arrangement(ldo, rows).items()):
        cap = caps[array]
        capm, plate = units[(cap.w, cap.l)].place(top, round(column * pitch_x, 6), round(row * pitch_y, 6))
        placed[(column, row)] = (array, capm, plate)

    # MESHES
    # met3 joins the bottom plates of one array only, met4 the top plates of one net
    for (column, row), (array, capm, plate) in placed.items():
        for neighbour in ((column + 1, row), (column, row + 1)):
            if neighbour not in placed:
                continue
            other, other_capm, other_plate = placed[neighbour]
            if MIM_PLATES[other][0] == MIM_PLATES[array][0]:
                rect(top, kit, "met4", *bridge(capm, other_capm))
            if other == array:
                rect(top, kit, "met3", *bridge(plate, other_plate))

    # PORTS
    # tabs leave the plates away from capm: a label over capm would name the MIM's own region in Magic
    _, capm, plate = placed[(0, 0)]
    height = capm[3] - capm[1]
    gate_y = snap(kit, capm[1] + height / 4)
    vout_y = snap(kit, capm[1] + 3 * height / 4)
    port(top, kit, "met3", "GATE", (plate[0] - PORT, gate_y - PORT / 2, plate[0], gate_y + PORT / 2))
    port(top, kit, "met4", "VOUT", (capm[0] - PORT, vout_y - PORT / 2, capm[0], vout_y + PORT / 2))
    if "C_VRM" in caps:
        first = min(column for (column, row), (array, _, _) in placed.items() if row == 0 and array == "C_VRM")
        _, capm, plate = placed[(first, 0)]
        vss_x = snap(kit, (capm[0] + capm[2]) / 2)
        port(top, kit, "met3", "VSS", (vss_x - PORT / 2, plate[1] - PORT, vss_x + PORT / 2, plate[1]))

    # CFF's tabs leave the top edge of its first unit on the top row, VSENSE on the left and VFB on the right
    if "CFF" in caps:
        row = max(row for _, row in placed)
        first = min(column for (column, one), (array, _, _) in placed.items() if one == row and array == "CFF")
        _, capm, plate = placed[(first, row)]
        width = capm[2] - capm[0]
        sense_x, feedback_x = (snap(kit, capm[0] + width * share) for share in (0.25, 0.75))
        port(top, kit, "met3", "VSENSE", (sense_x - PORT / 2, plate[3], sense_x + PORT / 2, plate[3] + PORT))
        port(top, kit, "met4", "VFB", (feedback_x - PORT / 2, capm[3], feedback_x + PORT / 2, capm[3] + PORT))

    (x0, y0), _ = top.bounding_box()
    shift(top, -x0, -y0)
    return top
