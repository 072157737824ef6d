import dataclasses
import sys
from pathlib import Path

import gdstk
import pytest

from laddroopsizer import designs, tools
from laddroopsizer.block import DECAP_PINS, DIVIDER_PINS, OTA_PINS, PASS_PINS, PINS, starting_design
from laddroopsizer.devices import Resistor
from laddroopsizer.errors import ToolError
from laddroopsizer.layout import draw, floorplan, save, write_gds
from laddroopsizer.layout.decap_cell import draw_decap
from laddroopsizer.layout.floorplan import ports
from laddroopsizer.layout.shapes import LayoutError, label, rect
from laddroopsizer.layout.top_cell import draw_top
from laddroopsizer.layout.vias import STACK, via_stack

AREA = 220000  # um2, row B6


@pytest.fixture(scope="module")
def top(kit):
    cell = draw(starting_design(), kit)["ldo18"]
    assert cell.name == "ldo18"
    return cell


@pytest.fixture(scope="module")
def gds(top, tmp_path_factory):
    return save(top, tmp_path_factory.mktemp("top") / "ldo18.gds")


def nets(kit, path):
    """{top-level net: subcells it enters}, traced by KLayout from li up to met4.

    via3 over capm lands on the MIM's top plate, not on the met3 below it, so it joins capm to met4 only.
    """
    db = tools.require_module("klayout.db")
    layout = db.Layout()
    layout.read(str(path))
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.cell("ldo18"), []))
    layers = {}
    for name in dict.fromkeys([name for step in STACK for name in step] + ["capm"]):
        layers[name] = extractor.make_polygon_layer(layout.layer(*kit.layer(name)), name)
    top_plate = layers["via3"] & layers["capm"]
    layers["via3"] = layers["via3"] - layers["capm"]
    extractor.register(top_plate, "via3_capm")
    extractor.register(layers["via3"], "via3_met3")
    for layer in layers.values():
        extractor.connect(layer)
    extractor.connect(top_plate)
    extractor.connect(layers["capm"], top_plate)
    extractor.connect(top_plate, layers["met4"])
    for lower, cut, upper in STACK:
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    for metal in ("met1", "met2", "met3", "met4"):
        texts = extractor.make_text_layer(layout.layer(*kit.layer(f"{metal}_label")), f"{metal}_label")
        extractor.connect(layers[metal], texts)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name("ldo18")
    return {net.expanded_name(): sorted({pin.subcircuit().circuit_ref().name for pin in net.each_subcircuit_pin()})
            for net in circuit.each_net()}


def test_ports_on_metal_at_the_edge(kit, top):
    found = ports(kit, top)
    assert sorted(found) == sorted(PINS)
    (x0, y0), (x1, y1) = top.bounding_box()
    for port, (metal, box) in found.items():
        assert metal in ("met2", "met3"), port
        assert box[0] == pytest.approx(x0) or box[1] == pytest.approx(y0) or box[2] == pytest.approx(x1) \
            or box[3] == pytest.approx(y1), f"{port} is not at the edge"


def test_each_subcell_placed_once(top):
    names = sorted(reference.cell.name for reference in top.references)
    assert names == ["ldo18_decap", "ldo18_divider", "ldo18_ota", "ldo18_pass"]


def test_bounding_box_within_area(top):
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x1 - x0) * (y1 - y0) < AREA


def test_nets_join_the_subcells_as_in_the_schematic(kit, gds):
    subcells = {"ldo18_pass": PASS_PINS, "ldo18_ota": OTA_PINS, "ldo18_divider": DIVIDER_PINS,
                "ldo18_decap": DECAP_PINS}
    expected = {net: sorted(cell for cell, pins in subcells.items() if net in pins) for pins in subcells.values()
                for net in pins}
    found = nets(kit, gds)
    assert sorted(found.values()) == sorted(expected.values())
    for port in PINS:
        assert found[port] == expected[port], port
    assert found["VSENSE"] == ["ldo18_divider"]


def test_net_trace_without_klayout_fails(kit, gds, monkeypatch):
    monkeypatch.setitem(sys.modules, "klayout.db", None)
    with pytest.raises(ToolError, match="klayout.db is missing"):
        nets(kit, gds)


def test_a_short_from_vsense_to_vout_is_seen(kit, top, tmp_path):
    shorted = top.copy("ldo18")
    found = ports(kit, top)
    _, sense = found["VSENSE"]
    _, output = found["VOUT"]
    via_stack(shorted, kit, "met3", "met4", sense[0], sense[1], sense[0] + 1, sense[1] + 1)
    via_stack(shorted, kit, "met2", "met4", output[0] + 2, output[1], output[0] + 3, output[1] + 1)
    rect(shorted, kit, "met4", sense[0], output[1], sense[0] + 1, sense[1] + 1)
    rect(shorted, kit, "met4", sense[0], output[1], output[0] + 3, output[1] + 1)
    found = nets(kit, save(shorted, tmp_path / "shorted.gds"))
    assert "VSENSE" not in found
    joined = [cells for name, cells in found.items() if "VSENSE" in name]
    assert joined == [["ldo18_decap", "ldo18_divider", "ldo18_pass"]]


def test_a_label_without_a_pin_fails(kit):
    cell = gdstk.Cell("unpinned")
    rect(cell, kit, "met3", 0, 0, 2, 1)
    label(cell, kit, "met3_label", "VREF", 1, 0.5)
    with pytest.raises(LayoutError, match="VREF"):
        ports(kit, cell)
    rect(cell, kit, "met3_pin", 0, 0, 2, 1)
    assert ports(kit, cell) == {"VREF": ("met3", (0, 0, 2, 1))}


def test_a_block_without_divider_or_with_rz_fails(kit):
    design = starting_design()
    with pytest.raises(LayoutError):
        draw(dataclasses.replace(design, divider=None), kit)
    with pytest.raises(LayoutError):
        draw(dataclasses.replace(design, rz=Resistor("res_xhigh_po", 0.35, 1.3, units=2)), kit)


# POINTS OF THE SEARCH
ROOT = Path(__file__).resolve().parent.parent
POINTS = {
    "known_point": ROOT / "designs/known_point.toml",
    "known_point_no_cff": ROOT / "designs/known_point_no_cff.toml",
    "known_point_no_decap": ROOT / "designs/known_point_no_decap.toml",
    "range_low": ROOT / "tests/cases/range_low.toml",
    "range_high": ROOT / "tests/cases/range_high.toml",
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Every point written as GDS by the generator, {point: (design, folder)}."""
    found = {}
    for point, path in POINTS.items():
        design = designs.read(path)
        folder = tmp_path_factory.mktemp(point)
        write_gds(design, folder)
        found[point] = (design, folder)
    return found


def top_of(folder):
    library = gdstk.read_gds(str(folder / "ldo18.gds"))
    return next(cell for cell in library.cells if cell.name == "ldo18")


@pytest.mark.parametrize("point", sorted(POINTS))
def test_a_point_draws_every_cell_once(drawn, kit, point):
    design, folder = drawn[point]
    assert sorted(path.name for path in folder.iterdir()) == sorted(f"{cell}.gds" for cell in design.cells)
    top = top_of(folder)
    assert sorted(reference.cell.name for reference in top.references) == sorted(design.cells[:-1])
    found = ports(kit, top)
    assert sorted(found) == sorted(PINS)
    (x0, y0), (x1, y1) = top.bounding_box()
    for port, (metal, box) in found.items():
        assert box[0] == pytest.approx(x0) or box[1] == pytest.approx(y0) or box[2] == pytest.approx(x1) \
            or box[3] == pytest.approx(y1), f"{port} is not at the edge"
    assert (x1 - x0) * (y1 - y0) < AREA


@pytest.mark.parametrize("point", ["known_point", "known_point_no_decap", "range_low"])
def test_a_point_joins_its_subcells_as_in_the_schematic(drawn, kit, point):
    design, folder = drawn[point]
    subcells = {"ldo18_pass": PASS_PINS, "ldo18_ota": OTA_PINS, "ldo18_divider": DIVIDER_PINS,
                "ldo18_decap": design.decap_pins}
    expected = {net: sorted(cell for cell, pins in subcells.items() if net in pins) for pins in subcells.values()
                for net in pins}
    found = nets(kit, folder / "ldo18.gds")
    assert sorted(found.values()) == sorted(expected.values())
    for port in PINS:
        assert found.get(port, []) == expected.get(port, []), port


def test_the_decap_rows_give_the_least_drawn_area(kit):
    design = designs.read(POINTS["known_point"])
    cells = draw(design, kit)
    column_cells = [cells[name] for name in design.cells[:3]]
    column = floorplan.column(design, kit, *(floorplan.outline(kit, cell) for cell in column_cells))
    rows = floorplan.decap_rows(design, kit, column)

    def area(top):
        (x0, y0), (x1, y1) = top.bounding_box()
        return (x1 - x0) * (y1 - y0)

    def area_of(count):
        return area(draw_top(design, kit, (*column_cells, draw_decap(design, kit, count)), column))

    chosen = area_of(rows)
    assert chosen == area(cells["ldo18"])
    assert chosen < area_of(rows - 1) and chosen < area_of(rows + 1)


def test_the_first_floorplan_refuses_a_divider_taller_than_its_room(kit):
    design = designs.read(POINTS["range_low"])
    assert draw(design, kit)["ldo18"].name == "ldo18"
    with pytest.raises(LayoutError, match="only .* um lie between the OTA's IBIAS and VFB wires"):
        draw(dataclasses.replace(design, floorplan="channel"), kit)


def test_cff_over_a_tall_divider_above_the_decap_is_refused(kit):
    design = designs.read(ROOT / "tests/cases/tall_divider_cff.toml")
    with pytest.raises(LayoutError, match=r"CFF's crossings need the decap to reach above the VFB and VSENSE wires at "
                                          r"101.885 um, and it ends at 96.24 um"):
        draw(design, kit)
    taller = dataclasses.replace(design, cff=dataclasses.replace(design.cff, units=2))
    assert draw(taller, kit)["ldo18"].name == "ldo18"


# DRAWN ONCE
ONCE = {"draw_pass": 1, "draw_ota": 1, "draw_divider": 1, "draw_decap": 1}


@pytest.mark.parametrize("point", ["known_point", "range_low"])
def test_one_write_draws_each_subcell_once(point, drawer_calls, tmp_path):
    calls, _ = drawer_calls
    write_gds(designs.read(POINTS[point]), tmp_path)
    assert calls == ONCE


def test_the_first_floorplan_draws_each_subcell_once(kit, drawer_calls):
    calls, _ = drawer_calls
    draw(starting_design(), kit)
    assert calls == ONCE


def test_the_top_cell_references_the_cells_drawn(kit, drawer_calls):
    design = designs.default()
    _, drawn = drawer_calls
    cells = draw(design, kit)
    assert sorted(drawn) == sorted(design.cells[:-1])
    for reference in cells[design.name].references:
        assert reference.cell is drawn[reference.cell.name] is cells[reference.cell.name]


# FLOORPLAN AGAINST THE DRAWN TOP
def test_the_floorplan_gives_the_drawn_origins_and_rows(kit):
    design = designs.default()
    cells = draw(design, kit)
    subcells = [cells[name] for name in design.cells[:-1]]
    column = floorplan.column(design, kit, *(floorplan.outline(kit, cell) for cell in subcells[:3]))
    rows = floorplan.decap_rows(design, kit, column)
    decap = floorplan.place_decap(design, kit, column, floorplan.outline(kit, subcells[3]))
    planned = dict(zip(design.cells, (column.device.origin, column.ota.origin, column.divider.origin, decap.origin)))

    # the drawn top cell is moved last so that its lower left corner is the origin, which moves the left edge to 0
    top = cells[design.name]
    found = {reference.cell.name: tuple(reference.origin) for reference in top.references}
    assert list(found) == [design.cells[index] for index in (0, 3, 1, 2)]
    for name, (x, y) in planned.items():
        assert found[name] == pytest.approx((x - column.left, y), abs=1e-6), name

    # one distinct capm row per row of the array
    layer, datatype = kit.layer("capm")
    bottoms = {round(polygon.bounding_box()[0][1], 3)
               for polygon in cells[design.cells[3]].get_polygons(layer=layer, datatype=datatype)}
    assert rows == len(bottoms) > 1

    # the shared guard ring is drawn where the floorplan put it
    layer, datatype = kit.layer("tap")
    corners = [corner for polygon in top.get_polygons(depth=0, layer=layer, datatype=datatype)
               for corner in polygon.bounding_box()]
    xs, ys = [x + column.left for x, _ in corners], [y for _, y in corners]
    assert (min(xs), min(ys), max(xs), max(ys)) == pytest.approx(column.ring.outer, abs=1e-6)
