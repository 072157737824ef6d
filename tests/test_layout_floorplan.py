import dataclasses
from pathlib import Path

import gdstk
import pytest

from laddroopsizer import designs
from laddroopsizer.block import starting_design
from laddroopsizer.layout import floorplan
from laddroopsizer.layout.decap_cell import arrangement, draw_decap
from laddroopsizer.layout.divider_cell import draw_divider
from laddroopsizer.layout.floorplan import SIGNAL, TRACK, Outline, column, decap_box, decap_rows, outline, place_decap
from laddroopsizer.layout.ota_cell import draw_ota
from laddroopsizer.layout.pass_cell import DENSITY, LOAD_CURRENT, draw_pass
from laddroopsizer.layout.shapes import LayoutError

KNOWN = Path(__file__).resolve().parent.parent / "designs/known_point.toml"


def outlines_of(kit, design):
    return [outline(kit, draw(design, kit)) for draw in (draw_pass, draw_ota, draw_divider)]


@pytest.fixture(scope="module")
def first(kit):
    """The starting design, in the channel floorplan, and the outlines of its pass device, OTA and divider."""
    design = starting_design()
    return design, tuple(outlines_of(kit, design))


@pytest.fixture(scope="module")
def packed(kit):
    design = designs.read(KNOWN)
    return design, tuple(outlines_of(kit, design))


def with_port(shape, port, box):
    metal, _ = shape.ports[port]
    return dataclasses.replace(shape, ports={**shape.ports, port: (metal, box)})


def without_port(shape, port):
    return dataclasses.replace(shape, ports={name: pin for name, pin in shape.ports.items() if name != port})


def room(ota):
    """Height between the OTA's IBIAS and VFB wires that a divider may take in the channel floorplan."""
    return ota.ports["VFB"][1][1] - ota.ports["IBIAS"][1][3] - 2 * SIGNAL


def of_height(shape, height):
    x0, y0, x1, _ = shape.box
    return dataclasses.replace(shape, box=(x0, y0, x1, y0 + height))


# OUTLINES
def test_an_outline_reads_the_box_and_ports(kit, first):
    _, (device, _, _) = first
    assert device.name == "ldo18_pass"
    assert sorted(device.ports) == ["GATE", "VIN", "VOUT"]
    assert device.box[0] < device.box[2] and device.box[1] < device.box[3]


def test_an_empty_cell_has_no_outline(kit):
    with pytest.raises(LayoutError, match="empty is empty"):
        outline(kit, gdstk.Cell("empty"))


@pytest.mark.parametrize("index, port", [(0, "GATE"), (1, "IBIAS"), (2, "VSENSE")])
def test_a_subcell_without_a_port_fails(kit, first, index, port):
    design, outlines = first
    outlines = [without_port(shape, port) if number == index else shape for number, shape in enumerate(outlines)]
    with pytest.raises(LayoutError, match=f"has no port {port} labelled on metal"):
        column(design, kit, *outlines)


def test_a_decap_without_a_port_fails(kit, packed):
    design, outlines = packed
    placed = column(design, kit, *outlines)
    decap = outline(kit, draw_decap(design, kit, decap_rows(design, kit, placed)))
    assert place_decap(design, kit, placed, decap).ports.keys() == decap.ports.keys()
    with pytest.raises(LayoutError, match="ldo18_decap has no port VFB labelled on metal"):
        place_decap(design, kit, placed, without_port(decap, "VFB"))


# LIMITS
@pytest.mark.parametrize("port", ["VIN", "VOUT"])
def test_a_pass_trunk_just_narrower_than_the_load_needs_fails(kit, first, port):
    design, (device, ota, divider) = first
    trunk = round(LOAD_CURRENT / DENSITY, 6)
    x0, y0, _, y1 = device.ports[port][1]
    wide_enough = with_port(device, port, (x0, y0, x0 + trunk, y1))
    assert column(design, kit, wide_enough, ota, divider).device.origin == (0, 0)
    narrow = with_port(device, port, (x0, y0, x0 + trunk - kit.grid, y1))
    with pytest.raises(LayoutError, match="trunks must be"):
        column(design, kit, narrow, ota, divider)


def test_the_channel_floorplan_refuses_a_divider_just_taller_than_its_room(kit, first):
    design, (device, ota, divider) = first
    fits = column(design, kit, device, ota, of_height(divider, room(ota)))
    assert not fits.tall
    with pytest.raises(LayoutError, match="only .* um lie between the OTA's IBIAS and VFB wires"):
        column(design, kit, device, ota, of_height(divider, room(ota) + kit.grid))


def test_the_packed_floorplan_stands_a_divider_just_taller_than_its_room_on_ibias(kit, first):
    design, (device, ota, divider) = first
    design = dataclasses.replace(design, floorplan="packed")
    between = column(design, kit, device, ota, of_height(divider, room(ota)))
    above = column(design, kit, device, ota, of_height(divider, room(ota) + kit.grid))
    assert (between.tall, above.tall) == (False, True)
    assert above.divider.box[1] == pytest.approx(above.ota.ports["IBIAS"][1][3] + SIGNAL)
    assert above.rise_y == pytest.approx(above.divider.box[3] + TRACK) and above.rise_y > between.rise_y


# ROWS
def valid_rows(design):
    units = sum(cap.units for cap in (design.cc, design.c_vrm, design.cff) if cap is not None)
    valid = []
    for rows in range(1, units + 1):
        try:
            arrangement(design, rows)
        except LayoutError:
            continue
        valid.append(rows)
    return valid


def test_the_rows_follow_the_column_both_ways(kit, packed):
    design, outlines = packed
    placed = column(design, kit, *outlines)
    valid = valid_rows(design)
    widths = {rows: decap_box(design, kit, rows)[0] for rows in valid}

    # beside a very tall column only the width counts, and beside a very wide one only the height
    tall = dataclasses.replace(placed, top=1e6)
    wide = dataclasses.replace(placed, left=-1e6, top=0.0)
    narrowest = min(valid, key=lambda rows: (widths[rows], rows))
    assert decap_rows(design, kit, tall) == narrowest
    assert decap_rows(design, kit, wide) == min(valid)
    assert min(valid) < narrowest


def test_the_channel_floorplan_has_no_row_count(kit, first):
    design, outlines = first
    assert decap_rows(design, kit, column(design, kit, *outlines)) is None


def test_no_row_count_that_arranges_the_array_fails(kit, packed, monkeypatch):
    design, outlines = packed
    placed = column(design, kit, *outlines)
    with pytest.raises(LayoutError, match="needs CC"):
        decap_rows(dataclasses.replace(design, cc=None), kit, placed)

    def refuse(ldo, rows=None):
        raise LayoutError(f"{rows} rows split CC")

    monkeypatch.setattr(floorplan, "arrangement", refuse)
    with pytest.raises(LayoutError, match="no row count arranges CC, C_VRM and CFF in one array"):
        decap_rows(design, kit, placed)


def test_moving_a_subcell_inside_its_own_cell_moves_only_its_origin(kit, first):
    design, (device, ota, divider) = first
    moved = Outline(name=device.name, box=tuple(value + 10 for value in device.box),
                    ports={port: (metal, tuple(value + 10 for value in box))
                           for port, (metal, box) in device.ports.items()})
    placed, shifted = column(design, kit, device, ota, divider), column(design, kit, moved, ota, divider)
    assert shifted.device.origin == pytest.approx((placed.device.origin[0] - 10, placed.device.origin[1] - 10))
    assert shifted.device.box == pytest.approx(placed.device.box)
    assert (shifted.ota, shifted.divider, shifted.ring) == (placed.ota, placed.divider, placed.ring)
