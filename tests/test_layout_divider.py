import dataclasses

import gdstk
import pytest

from laddroopsizer.block import DIVIDER_PINS, Divider, starting_design
from laddroopsizer.devices import Resistor
from laddroopsizer.layout.divider_cell import chain, draw_divider, roles
from laddroopsizer.layout.resistor import draw_resistor
from laddroopsizer.layout.shapes import LayoutError


@pytest.fixture(scope="module")
def flat(kit):
    cell = draw_divider(starting_design(), kit)
    assert cell.name == "ldo18_divider"
    return cell.copy("flat").flatten()


def on(cell, kit, name):
    layer, datatype = kit.layer(name)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


def boxes(cell, kit, name):
    found = []
    for polygon in gdstk.boolean(on(cell, kit, name), [], "or"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(tuple(round(value, 3) for value in (x0, y0, x1, y1)))
    return sorted(found)


def test_ports_are_labelled_on_metal_and_pins(flat, kit, ports):
    ports(flat, kit, ("met1", "met2", "met3"), DIVIDER_PINS)


def test_every_unit_lies_inside_a_closed_guard_ring(flat, kit):
    taps = gdstk.boolean(on(flat, kit, "tap"), [], "or")
    assert len(taps) == 1
    ring = taps[0]
    (x0, y0), (x1, y1) = ring.bounding_box()
    openings = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), ring, "not")
    assert len(openings) == 1
    (left, bottom), (right, top) = openings[0].bounding_box()
    assert x0 < left and y0 < bottom and right < x1 and top < y1, "the guard ring has a gap"

    poly = [point for polygon in on(flat, kit, "poly") for point in polygon.points]
    assert len(boxes(flat, kit, "poly_res")) == len(roles(2))
    assert all(gdstk.inside(poly, openings))
    vss = next(text for text in flat.labels if text.text == "VSS")
    assert gdstk.inside([vss.origin], [ring])[0]


def test_rf1_and_rf2_share_one_centroid(flat, kit):
    bodies = boxes(flat, kit, "poly_res")
    centres = [(x0 + x1) / 2 for x0, _, x1, _ in bodies]
    by_role = {role: [x for x, one in zip(centres, roles(2)) if one == role] for role in "ABD"}
    assert (len(by_role["A"]), len(by_role["B"])) == (2, 4)
    assert sum(by_role["A"]) / 2 == pytest.approx(sum(by_role["B"]) / 4)
    assert by_role["D"] == [centres[0], centres[-1]]


def test_body_marker_is_the_unit_length(kit):
    unit = draw_resistor(kit, "res_xhigh_po", 0.35, 1.3)
    bodies = boxes(unit.cell, kit, "poly_res")
    assert [(round(x1 - x0, 3), round(y1 - y0, 3)) for x0, y0, x1, y1 in bodies] == [(0.35, 1.3)]
    licons = boxes(unit.cell, kit, "licon")
    assert [(round(x1 - x0, 3), round(y1 - y0, 3)) for x0, y0, x1, y1 in licons] == [(0.19, 2.0)] * 2
    assert licons[0][3] == bodies[0][1] and licons[1][1] == bodies[0][3]


@pytest.mark.parametrize("width, length, message", [
    (0.35, 0.495, "length = 0.495 um is below"),
    (0.35, 0.5, "length = 0.5 um is below the 0.51 um that the drawn unit needs"),
    (5.73, 0.505, "length = 0.505 um is below the 0.51 um"),
    (0.345, 1.3, "width = 0.345 um is not one of the kit's widths 0.35, 0.69, 1.41, 2.85, 5.73 um"),
    (0.355, 1.3, "width = 0.355 um is not one of the kit's widths"),
    (1.0, 1.3, "width = 1.0 um is not one of the kit's widths"),
    (5.735, 1.3, "width = 5.735 um is not one of the kit's widths"),
    (0.35, 1.302, "off the"),
    (0.35, "1.3", "number of um"),
    ("0.35", 1.3, "number of um"),
])
def test_unit_past_the_kit_limits_fails(kit, width, length, message):
    assert draw_resistor(kit, "res_xhigh_po", 0.35, 0.51).length == 0.51
    with pytest.raises(LayoutError, match=message):
        draw_resistor(kit, "res_xhigh_po", width, length)


@pytest.mark.parametrize("width, contacts", [(0.35, 1), (0.69, 1), (1.41, 2), (2.85, 4), (5.73, 8)])
def test_every_width_draws_a_row_of_resistor_contacts(kit, width, contacts):
    unit = draw_resistor(kit, "res_xhigh_po", width, 2.0)
    assert [(round(x1 - x0, 3), round(y1 - y0, 3)) for x0, y0, x1, y1 in boxes(unit.cell, kit, "poly_res")] == [
        (width, 2.0)]
    licons = boxes(unit.cell, kit, "licon")
    assert [(round(x1 - x0, 3), round(y1 - y0, 3)) for x0, y0, x1, y1 in licons] == [(0.19, 2.0)] * 2 * contacts

    # one row at each head, inside the poly, at least licon.2c apart and centred
    for row in (licons[0::2], licons[1::2]):
        assert len({y0 for _, y0, _, _ in row}) == 1
        gaps = [round(right[0] - left[2], 3) for left, right in zip(row, row[1:])]
        assert all(gap >= kit.rule("xpc.licon_space") for gap in gaps)
        margins = (round(row[0][0], 3), round(width - row[-1][2], 3))
        assert min(margins) >= kit.rule("li.licon_enclosure") and abs(margins[0] - margins[1]) <= kit.grid + 1e-9

    # an mcon column on every licon, all under the head's met1
    mcons = boxes(unit.cell, kit, "mcon")
    for x0, y0, x1, y1 in licons:
        assert any(x0 <= m[0] and m[2] <= x1 and y0 <= m[1] and m[3] <= y1 for m in mcons)
    terminals = list(unit.terminals.values())
    assert all(any(t[0] <= m[0] and m[2] <= t[2] and t[1] <= m[1] and m[3] <= t[3] for t in terminals)
               for m in mcons)


def test_widest_units_keep_their_links_on_the_heads(kit):
    design = starting_design()
    unit = Resistor("res_xhigh_po", w=5.73, l=1.3, units=2)
    divider = Divider(upper=unit, lower=dataclasses.replace(unit, units=4))
    cell = draw_divider(dataclasses.replace(design, divider=divider), kit).flatten()
    stripe = draw_resistor(kit, "res_xhigh_po", 5.73, 1.3).terminals["bottom"]
    metal = sorted(boxes(cell, kit, "met1"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    assert all(round(y1 - y0, 3) <= round(stripe[3] - stripe[1], 3) for _, y0, _, y1 in metal[:-1]), metal[:-1]


def test_unit_of_another_device_fails(kit):
    with pytest.raises(LayoutError, match="not nfet_01v8"):
        draw_resistor(kit, "nfet_01v8", 0.35, 1.3)


@pytest.mark.parametrize("upper, lower", [(2, 5), (2, 3), (3, 2), (4, 7), (4, 9)])
def test_a_ratio_other_than_one_to_two_fails(kit, upper, lower):
    design = starting_design()
    unit = design.divider.upper
    divider = Divider(upper=dataclasses.replace(unit, units=upper), lower=dataclasses.replace(unit, units=lower))
    with pytest.raises(LayoutError, match=f"RF1:RF2 as n:2n units in common centroid, not {upper}:{lower}"):
        draw_divider(dataclasses.replace(design, divider=divider), kit)


def test_design_without_divider_fails(kit):
    with pytest.raises(LayoutError, match="no divider"):
        draw_divider(dataclasses.replace(starting_design(), divider=None), kit)


def test_longer_units_keep_the_marker_at_their_length(kit):
    design = starting_design()
    unit = Resistor("res_xhigh_po", w=0.35, l=2.6, units=2)
    divider = Divider(upper=unit, lower=dataclasses.replace(unit, units=4))
    cell = draw_divider(dataclasses.replace(design, divider=divider), kit).flatten()
    assert {round(y1 - y0, 3) for _, y0, _, y1 in boxes(cell, kit, "poly_res")} == {2.6}


# RATIOS OF THE SEARCH
def sized(blocks, width=1.41, length=9):
    unit = Resistor("res_xhigh_po", w=width, l=length, units=blocks)
    return dataclasses.replace(starting_design(), divider=Divider(upper=unit, lower=dataclasses.replace(unit, units=2 * blocks)))


@pytest.mark.parametrize("blocks", [1, 2, 3, 4])
def test_every_ratio_shares_one_centroid_between_dummies(kit, ports, blocks):
    cell = draw_divider(sized(blocks), kit).flatten()
    ports(cell, kit, ("met1", "met2", "met3"), DIVIDER_PINS)
    centres = [(x0 + x1) / 2 for x0, _, x1, _ in boxes(cell, kit, "poly_res")]
    row = roles(blocks)
    assert len(centres) == len(row) == 3 * blocks + 2
    by_role = {role: [x for x, one in zip(centres, row) if one == role] for role in "ABD"}
    assert (len(by_role["A"]), len(by_role["B"])) == (blocks, 2 * blocks)
    assert sum(by_role["A"]) / blocks == pytest.approx(sum(by_role["B"]) / (2 * blocks))
    assert by_role["D"] == [centres[0], centres[-1]]


@pytest.mark.parametrize("blocks", [1, 2, 3, 4])
def test_the_chain_runs_through_rf1_to_vfb_and_through_rf2_to_a_dummy(blocks):
    links, ports = chain(blocks)
    row = roles(blocks)
    unit, end = ports["VSENSE"]
    assert end == "top"
    visited = [unit]
    for first, first_end, second, second_end in links:
        assert (first, first_end) == (unit, "bottom" if end == "top" else "top"), "a link must leave the far end"
        assert second_end == first_end
        if row[second] == "B" and row[first] == "A":
            assert ports["VFB"] == (first, first_end)
        unit, end = second, second_end
        visited.append(unit)
    assert row[visited[-1]] == "D"
    assert sorted(visited[:-1]) == [index for index, role in enumerate(row) if role != "D"]
    assert [row[index] for index in visited[:-1]] == ["A"] * blocks + ["B"] * 2 * blocks
    assert ports["VFB"][1] == ("top" if blocks % 2 == 0 else "bottom")


@pytest.mark.parametrize("blocks, metal", [(1, "met3"), (2, "met2"), (3, "met3"), (4, "met2")])
def test_vfb_leaves_at_the_top_edge(kit, blocks, metal):
    cell = draw_divider(sized(blocks), kit)
    (_, _), (_, top) = cell.bounding_box()
    layer, texttype = kit.layer(f"{metal}_label")
    vfb = [text for text in cell.get_labels(depth=0) if text.text == "VFB"]
    assert [(text.layer, text.texttype) for text in vfb] == [(layer, texttype)]
    number, datatype = kit.layer(f"{metal}_pin")
    pins = [polygon for polygon in cell.get_polygons(depth=0, layer=number, datatype=datatype)
            if polygon.contain(vfb[0].origin)]
    assert pins and pins[0].bounding_box()[1][1] == pytest.approx(top)
