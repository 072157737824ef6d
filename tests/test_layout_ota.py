import dataclasses

import gdstk
import pytest

from laddroopsizer import kits
from laddroopsizer.block import OTA_PINS, starting_design
from laddroopsizer.devices import Mosfet
from laddroopsizer.layout.ota_cell import draw_ota
from laddroopsizer.layout.shapes import LayoutError

METALS = ("met1", "met2", "met3")


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def flat(kit):
    cell = draw_ota(starting_design(), kit)
    assert cell.name == "ldo18_ota"
    return cell.copy("flat").flatten()


def on(cell, kit, name):
    layer, datatype = kit.layer(name)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


def guard_ring(cell, kit):
    """The outermost tap ring and the openings inside it; an opening that reaches its edge is a gap."""
    taps = gdstk.boolean(on(cell, kit, "tap"), [], "or")
    ring = max(taps, key=lambda polygon: polygon.area())
    (x0, y0), (x1, y1) = ring.bounding_box()
    openings = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), ring, "not")
    for opening in openings:
        (left, bottom), (right, top) = opening.bounding_box()
        assert x0 < left and y0 < bottom and right < x1 and top < y1, "the guard ring has a gap"
    return ring, openings


def test_ports_are_labelled_on_metal_and_pins(flat, kit):
    found = {}
    for metal in METALS:
        layer, texttype = kit.layer(f"{metal}_label")
        for text in flat.labels:
            if (text.layer, text.texttype) == (layer, texttype):
                assert text.text not in found, f"{text.text} is labelled twice"
                found[text.text] = (metal, text.origin)
    assert sorted(found) == sorted(OTA_PINS)
    for name, (metal, point) in found.items():
        assert gdstk.inside([point], on(flat, kit, metal))[0], f"{name} is not on {metal}"
        assert gdstk.inside([point], on(flat, kit, f"{metal}_pin"))[0], f"{name} has no {metal} pin shape"


def test_devices_lie_inside_a_closed_guard_ring_on_vss(flat, kit):
    ring, opening = guard_ring(flat, kit)
    assert len(opening) == 1
    psdm = gdstk.boolean(on(flat, kit, "psdm"), [], "or")
    assert all(gdstk.inside(ring.points, psdm))

    diffusion = [point for polygon in on(flat, kit, "diff") for point in polygon.points]
    assert len(diffusion) >= 4 * 10
    assert all(gdstk.inside(diffusion, opening))
    others = [point for polygon in on(flat, kit, "tap") if gdstk.boolean(polygon, ring, "not") for point in polygon.points]
    assert others and all(gdstk.inside(others, opening))

    vss = next(text for text in flat.labels if text.text == "VSS")
    assert gdstk.inside([vss.origin], [ring])[0]


def test_a_ring_with_a_side_missing_is_caught(kit):
    cell = draw_ota(starting_design(), kit)
    cell.remove(max(on(cell, kit, "tap"), key=lambda polygon: polygon.area()))
    with pytest.raises(AssertionError, match="gap"):
        guard_ring(cell.flatten(), kit)


def test_ports_reach_the_cell_edge(flat, kit):
    (x0, y0), (x1, y1) = flat.bounding_box()
    edges = {"VFB": x0, "IBIAS": x0, "VREF": x1, "GATE": x1}
    for name, edge in edges.items():
        text = next(text for text in flat.labels if text.text == name)
        pins = [polygon for metal in METALS for polygon in on(flat, kit, f"{metal}_pin")
                if gdstk.inside([text.origin], [polygon])[0]]
        (left, _), (right, _) = pins[0].bounding_box()
        assert edge == pytest.approx(left if edge == x0 else right)


def test_unsupported_arrangement_fails(kit):
    design = starting_design()
    pair = design.ota.input_pair
    wider = dataclasses.replace(design.ota, input_pair=Mosfet(pair.kind, w=40, l=pair.l, nf=4))
    with pytest.raises(LayoutError, match="nf 4"):
        draw_ota(dataclasses.replace(design, ota=wider), kit)
