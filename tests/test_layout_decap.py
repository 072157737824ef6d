import dataclasses

import gdstk
import pytest

from pathlib import Path

from laddroopsizer import designs
from laddroopsizer.block import DECAP_PINS, starting_design
from laddroopsizer.devices import MimCap, Resistor
from laddroopsizer.layout.decap_cell import draw_decap, gap, joined, packed_slots, slots

KNOWN = Path(__file__).resolve().parent.parent / "designs/known_point.toml"
from laddroopsizer.layout.mim import draw_mim
from laddroopsizer.layout.shapes import LayoutError


@pytest.fixture(scope="module")
def decap(kit):
    cell = draw_decap(starting_design(), kit)
    assert cell.name == "ldo18_decap"
    return cell


def on(kit, cell, name, depth=None):
    layer, datatype = kit.layer(name)
    return cell.get_polygons(layer=layer, datatype=datatype, depth=depth)


def boxes(polygons):
    return sorted(tuple(round(value, 6) for corner in polygon.bounding_box() for value in corner) for polygon in polygons)


def sheets(kit, cell):
    """Merged met3 of the cell, each with the capm that it holds."""
    capm = on(kit, cell, "capm")
    merged = gdstk.boolean(on(kit, cell, "met3"), [], "or")
    return [(sheet, [box for box in capm if sheet.contain(box.points[0])]) for sheet in merged]


# UNIT
def test_unit_at_the_kits_maximum_draws(kit):
    unit = draw_mim(kit, 30, 30, "unit_max")
    assert boxes(on(kit, unit.cell, "capm")) == [(0, 0, 30, 30)]
    assert boxes(on(kit, unit.cell, "met3")) == [(-0.14, -0.14, 30.14, 30.14)]
    assert unit.vias == 74 * 74 == len(on(kit, unit.cell, "via3"))


@pytest.mark.parametrize("width, length", [(30.005, 30), (30, 30.005), (1.995, 2), (2, 1.995), (30.0025, 30), ("30", 30)])
def test_unit_outside_the_kit_fails(kit, width, length):
    with pytest.raises(LayoutError):
        draw_mim(kit, width, length, "unit_bad")


# ARRAY
def test_cc_is_a_block_at_the_bottom_left():
    placed = slots(16, 82)
    assert len(placed) == 98
    assert sorted(slot for slot, array in placed.items() if array == "CC") == \
        [(column, row) for column in range(2) for row in range(8)]
    with pytest.raises(LayoutError, match="every column"):
        slots(10, 1)


def test_units_and_ports(kit, decap):
    capm = boxes(on(kit, decap, "capm"))
    assert len(capm) == 16 + 82
    assert {(round(x1 - x0, 6), round(y1 - y0, 6)) for x0, y0, x1, y1 in capm} == {(30, 30)}

    found = {}
    for metal in ("met3", "met4"):
        layer, texttype = kit.layer(f"{metal}_label")
        for text in decap.get_labels(depth=0):
            if (text.layer, text.texttype) == (layer, texttype):
                found[text.text] = metal
                assert gdstk.inside([text.origin], on(kit, decap, metal))[0]
                assert gdstk.inside([text.origin], on(kit, decap, f"{metal}_pin", depth=0))[0]
                assert not gdstk.inside([text.origin], on(kit, decap, "capm"))[0]
    assert found == {"VOUT": "met4", "GATE": "met3", "VSS": "met3"}
    assert sorted(found) == sorted(DECAP_PINS)


def test_each_array_has_its_own_bottom_plate(kit, decap):
    (first, first_capm), (second, second_capm) = sorted(sheets(kit, decap), key=lambda pair: len(pair[1]))
    assert (len(first_capm), len(second_capm)) == (16, 82)
    reach = gdstk.offset(first, kit.rule("capm.plate_space") - kit.grid)
    assert not gdstk.boolean(reach, second, "and")
    assert len(gdstk.boolean(on(kit, decap, "met4"), [], "or")) == 1


@pytest.mark.parametrize("cc_side, decap_side", [(20, 30), (30, 20)])
def test_unequal_units_keep_the_gap(kit, cc_side, decap_side):
    ldo = dataclasses.replace(starting_design(), cc=MimCap(w=cc_side, l=cc_side, units=16),
                              c_vrm=MimCap(w=decap_side, l=decap_side, units=82))
    capm = boxes(on(kit, draw_decap(ldo, kit), "capm"))
    assert len(capm) == 98
    for index, (x0, y0, x1, y1) in enumerate(capm):
        for a0, b0, a1, b1 in capm[index + 1:]:
            apart = max(a0 - x1, x0 - a1, b0 - y1, y0 - b1)
            assert apart >= gap(kit) - 1e-9


def test_missing_cc_or_an_rz_fails(kit):
    ldo = starting_design()
    with pytest.raises(LayoutError, match="needs CC"):
        draw_decap(dataclasses.replace(ldo, cc=None), kit)
    with pytest.raises(LayoutError, match="RZ"):
        draw_decap(dataclasses.replace(ldo, rz=Resistor("res_xhigh_po", w=0.35, l=1.3, units=1)), kit)


# PACKED ARRAY
def packed(cc, vrm, cff):
    design = designs.read(KNOWN)
    return dataclasses.replace(design, cc=MimCap(30, 30, cc), c_vrm=MimCap(30, 30, vrm) if vrm else None,
                               cff=MimCap(30, 30, cff) if cff else None)


def test_packed_slots_put_cff_on_top_and_cc_up_from_the_corner():
    placed = packed_slots(13, 50, 5, 4)
    columns = 17
    assert len(placed) == 68
    assert sorted(slot for slot, array in placed.items() if array == "CFF") == [(column, 3) for column in range(5)]
    cc = sorted(slot for slot, array in placed.items() if array == "CC")
    assert cc[:3] == [(0, 0), (0, 1), (0, 2)] and (0, 3) not in cc and len(cc) == 13
    assert max(column for column, _ in placed) == columns - 1
    for array in ("CC", "C_VRM", "CFF"):
        assert joined(placed, array)


def test_cff_reaching_cc_corner_fails():
    assert packed_slots(1, 0, 2, 2)[(0, 0)] == "CC"
    with pytest.raises(LayoutError, match="3 CFF units fill the 2 x 2 array down to CC's corner"):
        packed_slots(1, 0, 3, 2)


def test_a_split_array_is_seen():
    placed = {(0, 0): "CC", (1, 0): "C_VRM", (2, 0): "CC"}
    assert not joined(placed, "CC") and joined(placed, "C_VRM") and joined(placed, "CFF")


@pytest.mark.parametrize("cc, vrm, cff", [(4, 0, 0), (13, 50, 5), (4, 0, 10), (40, 120, 10), (14, 50, 0)])
def test_packed_decap_draws_its_ports_apart(kit, cc, vrm, cff):
    design = packed(cc, vrm, cff)
    cell = draw_decap(design, kit, rows=4)
    assert len(on(kit, cell, "capm")) == cc + vrm + cff
    found = {}
    for metal in ("met3", "met4"):
        layer, texttype = kit.layer(f"{metal}_label")
        for text in cell.get_labels(depth=0):
            if (text.layer, text.texttype) == (layer, texttype):
                found[text.text] = metal
                assert not gdstk.inside([text.origin], on(kit, cell, "capm"))[0]
    assert sorted(found) == sorted(design.decap_pins)
    if cff:
        assert (found["VSENSE"], found["VFB"]) == ("met3", "met4")

    # one met4 sheet for VOUT and one for VFB; one met3 sheet for each bottom plate net
    assert len(gdstk.boolean(on(kit, cell, "met4"), [], "or")) == 1 + bool(cff)
    assert sorted(len(capm) for _, capm in sheets(kit, cell)) == sorted(n for n in (cc, vrm, cff) if n)


def test_channel_floorplan_keeps_its_two_arrays(kit):
    design = starting_design()
    with pytest.raises(LayoutError, match="channel floorplan draws CC and C_VRM only"):
        draw_decap(dataclasses.replace(design, cff=MimCap(30, 30, 5)), kit)
    with pytest.raises(LayoutError, match="channel floorplan draws CC and C_VRM only"):
        draw_decap(dataclasses.replace(design, c_vrm=None), kit)


def test_packed_decap_without_a_row_count_fails(kit):
    design = packed(13, 50, 5)
    with pytest.raises(LayoutError, match="needs the row count that the floorplan chooses"):
        draw_decap(design, kit)
    assert len(on(kit, draw_decap(design, kit, rows=2), "capm")) == 68
