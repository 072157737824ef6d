import dataclasses

import gdstk
import pytest

from laddroopsizer.block import OTA_PINS, starting_design
from laddroopsizer.devices import Mosfet
from laddroopsizer.layout.ota_cell import draw_ota
from laddroopsizer.layout.shapes import LayoutError

METALS = ("met1", "met2", "met3")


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


def test_ports_are_labelled_on_metal_and_pins(flat, kit, ports):
    ports(flat, kit, METALS, OTA_PINS)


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


def gates(cell, kit):
    """((width, length), polygon) of every channel, the length running along x as the primitive draws it."""
    channels = gdstk.boolean(on(cell, kit, "poly"), on(cell, kit, "diff"), "and")
    found = []
    for channel in channels:
        (x0, y0), (x1, y1) = channel.bounding_box()
        found.append(((round(y1 - y0, 3), round(x1 - x0, 3)), channel))
    return found


def sizes(design):
    pullup = design.ota.pullup
    return {role: (device.w, device.l) for role, device in
            (("load", pullup.load), ("inverter", pullup.inverter_p), ("switch", pullup.switch))}


def test_pullup_devices_lie_inside_the_guard_ring(flat, kit):
    _, opening = guard_ring(flat, kit)
    found = gates(flat, kit)
    assert len(found) == 20  # 12 channels of the OTA and the mirror's dummies, 8 of the pull-up
    size = sizes(starting_design())
    counts = {role: 0 for role in size}
    for shape, channel in found:
        assert all(gdstk.inside(channel.points, opening)), f"a {shape} um channel is outside the guard ring"
        for role, wanted in size.items():
            counts[role] += shape == wanted
    assert counts == {"load": 4, "inverter": 2, "switch": 1}


def test_pullup_pmos_sit_in_the_well_and_nmos_outside(flat, kit):
    well = gdstk.boolean(on(flat, kit, "nwell"), [], "or")
    size = sizes(starting_design())
    in_well = {}
    for shape, channel in gates(flat, kit):
        inside = all(gdstk.inside(channel.points, well))
        assert inside or not any(gdstk.inside(channel.points, well)), f"a {shape} um channel crosses the well edge"
        in_well.setdefault(shape, []).append(inside)
    assert in_well[size["load"]] == [True] * 4
    assert in_well[size["switch"]] == [True]
    assert sorted(in_well[size["inverter"]]) == [False, True]


def test_each_load_has_its_own_diffusion(flat, kit):
    diffusion = gdstk.boolean(on(flat, kit, "diff"), [], "or")
    load = sizes(starting_design())["load"]
    owners = set()
    for shape, channel in gates(flat, kit):
        if shape == load:
            owners |= {index for index, polygon in enumerate(diffusion) if any(gdstk.inside(channel.points, polygon))}
    assert len(owners) == 4


def test_an_ota_without_pullup_draws_the_plain_cell(kit):
    design = starting_design()
    plain = dataclasses.replace(design, ota=dataclasses.replace(design.ota, pullup=None))
    cell = draw_ota(plain, kit).flatten()
    _, opening = guard_ring(cell, kit)
    found = gates(cell, kit)
    assert len(found) == 12
    assert all(all(gdstk.inside(channel.points, opening)) for _, channel in found)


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


def test_more_dummies_fail(kit):
    design = starting_design()
    with pytest.raises(LayoutError, match="one dummy at each end of the pair and the mirror, not 2"):
        draw_ota(dataclasses.replace(design, ota=dataclasses.replace(design.ota, dummies=2)), kit)


def test_a_pullup_device_of_two_fingers_fails(kit):
    design = starting_design()
    pullup = design.ota.pullup
    sense = Mosfet(pullup.sense.kind, w=pullup.sense.w, l=pullup.sense.l, nf=2)
    ota = dataclasses.replace(design.ota, pullup=dataclasses.replace(pullup, sense=sense))
    with pytest.raises(LayoutError, match="sense with nf 2"):
        draw_ota(dataclasses.replace(design, ota=ota), kit)


def with_pullup_device(role, w):
    design = starting_design()
    device = getattr(design.ota.pullup, role)
    pullup = dataclasses.replace(design.ota.pullup, **{role: Mosfet(device.kind, w=w, l=device.l)})
    return dataclasses.replace(design, ota=dataclasses.replace(design.ota, pullup=pullup))


@pytest.mark.parametrize("role, fits, past, message", [
    ("switch", 5, 5.5, "below the mirror"),
    ("inverter_n", 1.9, 2, "MIN is 2.655 um tall"),
])
def test_pullup_devices_too_tall_for_their_place_fail(kit, role, fits, past, message):
    assert draw_ota(with_pullup_device(role, fits), kit).name == "ldo18_ota"
    with pytest.raises(LayoutError, match=message):
        draw_ota(with_pullup_device(role, past), kit)
