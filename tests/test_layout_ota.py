import dataclasses
import hashlib
import math
from pathlib import Path

import gdstk
import pytest

from laddroopsizer import designs
from laddroopsizer.block import OTA_PINS, Ldo, Ota, starting_design
from laddroopsizer.devices import Mosfet
from laddroopsizer.layout import save
from laddroopsizer.layout.ota_cell import draw_ota, farthest, pair_roles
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


# SIZES OF THE SEARCH
KNOWN = Path(__file__).resolve().parent.parent / "designs/known_point.toml"
REACH = 14.0  # um, the drawer's latch-up reach


def sized(pair_nf=8, mirror_nf=4, tail_nf=5, pair_finger=10, mirror_finger=7, tail_finger=6):
    """The known point with other finger counts and widths per finger, each width its own, so that a channel's
    size tells its device."""
    design = designs.read(KNOWN)
    ota = design.ota
    ota = dataclasses.replace(
        ota,
        input_pair=dataclasses.replace(ota.input_pair, w=pair_finger * pair_nf, nf=pair_nf),
        mirror=dataclasses.replace(ota.mirror, w=mirror_finger * mirror_nf, nf=mirror_nf),
        tail=dataclasses.replace(ota.tail, w=tail_finger * tail_nf, nf=tail_nf),
    )
    return dataclasses.replace(design, ota=ota)


def channels_of(cell, kit, device):
    """x centres of the channels of one size, left to right."""
    size = (round(device.finger_width, 3), device.l)
    return sorted((channel.bounding_box()[0][0] + channel.bounding_box()[1][0]) / 2
                  for shape, channel in gates(cell, kit) if shape == size)


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def tap_reach(cell, kit, diffusions):
    """The greatest distance from a point of the diffusions to the nearest tap shape."""
    taps = [box_of(polygon) for polygon in on(cell, kit, "tap")]
    worst = 0.0
    for x0, y0, x1, y1 in diffusions:
        for x in (x0, (x0 + x1) / 2, x1):
            for y in (y0, (y0 + y1) / 2, y1):
                worst = max(worst, min(math.hypot(max(a - x, 0, x - c), max(b - y, 0, y - d)) for a, b, c, d in taps))
    return worst


@pytest.mark.parametrize("pair_nf", [2, 4, 8, 16])
def test_pair_of_any_even_count_shares_one_centroid_between_dummies(kit, ports, pair_nf):
    design = sized(pair_nf=pair_nf)
    cell = draw_ota(design, kit).flatten()
    ports(cell, kit, METALS, OTA_PINS)
    centres = channels_of(cell, kit, design.ota.input_pair)
    roles = pair_roles(pair_nf)
    assert len(centres) == len(roles) == 2 * pair_nf + 2
    by_role = {role: [x for x, one in zip(centres, roles) if one == role] for role in "ABD"}
    assert by_role["D"] == [centres[0], centres[-1]]
    assert sum(by_role["A"]) / pair_nf == pytest.approx(sum(by_role["B"]) / pair_nf, abs=1e-6)
    _, opening = guard_ring(cell, kit)
    assert all(all(gdstk.inside(channel.points, opening)) for _, channel in gates(cell, kit))


@pytest.mark.parametrize("pair_nf, columns", [(2, 0), (4, 1), (8, 3), (16, 7)])
def test_every_pair_finger_is_within_reach_of_a_tap(kit, pair_nf, columns):
    design = sized(pair_nf=pair_nf)
    cell = draw_ota(design, kit).flatten()
    finger = design.ota.input_pair.finger_width
    pair = [box_of(polygon) for polygon in on(cell, kit, "diff")
            if round(box_of(polygon)[3] - box_of(polygon)[1], 3) == finger]
    assert len(pair) == 2 * pair_nf + 2
    assert tap_reach(cell, kit, pair) <= REACH
    top, bottom = max(box[3] for box in pair), min(box[1] for box in pair)
    inside = [box for box in map(box_of, on(cell, kit, "tap")) if box[1] < top and box[3] > bottom
              and box[0] > min(box[0] for box in pair) and box[2] < max(box[2] for box in pair)]
    assert len(inside) == columns


@pytest.mark.parametrize("mirror_nf", [1, 2, 3, 8])
def test_mirror_of_any_count_draws_its_fingers_and_dummies(kit, ports, mirror_nf):
    design = sized(mirror_nf=mirror_nf)
    cell = draw_ota(design, kit).flatten()
    ports(cell, kit, METALS, OTA_PINS)
    assert len(channels_of(cell, kit, design.ota.mirror)) == 2 * mirror_nf + 2
    well = gdstk.boolean(on(cell, kit, "nwell"), [], "or")
    size = (design.ota.mirror.finger_width, design.ota.mirror.l)
    assert all(all(gdstk.inside(channel.points, well)) for shape, channel in gates(cell, kit) if shape == size)


@pytest.mark.parametrize("tail_nf", [1, 5, 8])
def test_tail_of_any_count_draws_its_fingers(kit, ports, tail_nf):
    design = sized(tail_nf=tail_nf)
    cell = draw_ota(design, kit).flatten()
    ports(cell, kit, METALS, OTA_PINS)
    assert len(channels_of(cell, kit, design.ota.tail)) == tail_nf


def unchecked(kind, **fields):
    """A frozen dataclass built around its own checks, for a drawer's check that they would otherwise hide."""
    made = object.__new__(kind)
    for name, value in fields.items():
        object.__setattr__(made, name, value)
    return made


def test_an_odd_pair_fails_in_the_drawer_too(kit):
    design = sized()
    pair = dataclasses.replace(design.ota.input_pair, w=100, nf=5)
    ota = unchecked(Ota, **{**{field.name: getattr(design.ota, field.name) for field in dataclasses.fields(Ota)},
                            "input_pair": pair})
    with pytest.raises(LayoutError, match="blocks of A B B A, so its nf must be even, not 5"):
        draw_ota(unchecked(Ldo, **{**{field.name: getattr(design, field.name) for field in dataclasses.fields(Ldo)},
                                   "ota": ota}), kit)


@pytest.mark.parametrize("role", ["input_pair", "mirror", "tail", "bias"])
def test_a_repeated_instance_fails(kit, role):
    design = sized()
    ota = dataclasses.replace(design.ota, **{role: dataclasses.replace(getattr(design.ota, role), mult=2)})
    with pytest.raises(LayoutError, match=f"one instance, not the {role} with mult 2"):
        draw_ota(dataclasses.replace(design, ota=ota), kit)


def test_a_tail_of_more_than_eight_fingers_fails(kit):
    design = sized()
    for fingers, drawn in ((8, True), (9, False)):
        tail = dataclasses.replace(design.ota.tail, w=2.5 * fingers, nf=fingers)
        bias = design.ota.bias
        ldo = dataclasses.replace(design, ota=dataclasses.replace(design.ota, tail=tail, bias=bias))
        if drawn:
            assert draw_ota(ldo, kit).name == "ldo18_ota"
        else:
            with pytest.raises(LayoutError, match="the tail in at most 8 fingers, not 9"):
                draw_ota(ldo, kit)


def test_fingers_too_tall_for_the_tap_strip_fail(kit):
    # a single block under a wide mirror leaves only the strip under the pair within reach
    assert draw_ota(sized(pair_nf=2, pair_finger=13.5, mirror_nf=8, mirror_finger=5), kit).name == "ldo18_ota"
    with pytest.raises(LayoutError, match="fingers 13.75 um tall are out of the 14 um latch-up reach"):
        draw_ota(sized(pair_nf=2, pair_finger=13.75, mirror_nf=8, mirror_finger=5), kit)
    with pytest.raises(LayoutError, match="fingers 20 um tall are out of the 14 um latch-up reach"):
        draw_ota(sized(pair_nf=2, pair_finger=20), kit)


# LATCH-UP REACH
INNER = (0.0, 0.0, 40.0, 40.0)


@pytest.mark.parametrize("boxes, columns, strip, worst", [
    ([(10, 10, 12, 30)], [], None, 12.0),  # the middle of the box, 12 um from both sides
    ([(10, 10, 12, 30)], [14.0], None, 4.0),
    ([(10, 10, 12, 30)], [14.0], 9.0, 4.0),
    ([(18, 2, 22, 20)], [], 2.0, 18.0),  # the top middle, 18 um above the strip
    ([(18, 2, 22, 20)], [], 3.0, 17.0),
    ([(1, 1, 2, 2), (18, 12, 22, 28)], [], None, 20.0),
    ([(18, 12, 22, 28), (1, 1, 2, 2)], [], None, 20.0),
])
def test_farthest_point_from_a_tap(boxes, columns, strip, worst):
    assert farthest(boxes, INNER, columns, strip) == pytest.approx(worst)


# TAIL TRACKING
PROBE = Path(__file__).resolve().parent.parent / "designs/crossings_probe.toml"
# sha256 of the OTA cell's GDS as drawn before the drawer took the tracking (b490219)
BEFORE = {
    "designs/optimised.toml": "a158db6111e1832e885da3ba9b6ea5d27ac704c22f66d1406d6f9f493403819a",
    "designs/crossings_probe.toml": "0403f7a0025c0242c04fd02aafc429eca498cb7c6d54b6801d25cbbaa8b1f308",
}


def tracked(**devices):
    """The probe with a diode and mirror of their own widths, so that a channel's size tells its device, and the
    tracking devices given."""
    design = designs.read(PROBE)
    tracking = design.ota.tracking
    sizes = {"diode": dataclasses.replace(tracking.diode, w=7), "mirror": dataclasses.replace(tracking.mirror, w=13)}
    tracking = dataclasses.replace(tracking, **{**sizes, **devices})
    return dataclasses.replace(design, ota=dataclasses.replace(design.ota, tracking=tracking))


@pytest.fixture(scope="module")
def tracked_flat(kit):
    return draw_ota(tracked(), kit).flatten()


def tracking_shapes(design):
    """{role: (width, length)} of the tracking channels as gates() reads them; MS lies along x."""
    tracking = design.ota.tracking
    return {"sense": (tracking.sense.l, tracking.sense.w), "diode": (tracking.diode.w, tracking.diode.l),
            "mirror": (tracking.mirror.w, tracking.mirror.l)}


def test_tracking_devices_lie_inside_the_guard_ring(tracked_flat, kit):
    _, opening = guard_ring(tracked_flat, kit)
    found = gates(tracked_flat, kit)
    plain = designs.read(PROBE)
    plain = dataclasses.replace(plain, ota=dataclasses.replace(plain.ota, tracking=None))
    assert len(found) == len(gates(draw_ota(plain, kit).flatten(), kit)) + 3
    assert all(all(gdstk.inside(channel.points, opening)) for _, channel in found)
    shapes = [shape for shape, _ in found]
    assert all(shapes.count(shape) == 1 for shape in tracking_shapes(tracked()).values())


def test_tracking_sense_sits_in_the_well_and_the_nmos_outside(tracked_flat, kit):
    well = gdstk.boolean(on(tracked_flat, kit, "nwell"), [], "or")
    shapes = tracking_shapes(tracked())
    inside = {shape: all(gdstk.inside(channel.points, well)) for shape, channel in gates(tracked_flat, kit)}
    assert inside[shapes["sense"]]
    assert not inside[shapes["diode"]] and not inside[shapes["mirror"]]


def test_tracking_ports_stay_at_the_edges(tracked_flat, kit, ports):
    ports(tracked_flat, kit, METALS, OTA_PINS)


@pytest.mark.parametrize("role", ["sense", "diode", "mirror"])
@pytest.mark.parametrize("nf, mult", [(2, 1), (1, 2)])
def test_a_tracking_device_of_more_than_one_finger_fails(kit, role, nf, mult):
    design = tracked()
    device = getattr(design.ota.tracking, role)
    with pytest.raises(LayoutError, match=f"tracking device as one finger, not the {role} with nf {nf} and mult {mult}"):
        draw_ota(tracked(**{role: dataclasses.replace(device, w=device.w * nf, nf=nf, mult=mult)}), kit)


@pytest.mark.parametrize("path", list(BEFORE))
def test_an_ota_without_tracking_draws_the_cell_of_before(kit, tmp_path, path):
    design = designs.read(Path(__file__).resolve().parent.parent / path)
    design = dataclasses.replace(design, ota=dataclasses.replace(design.ota, tracking=None))
    written = save(draw_ota(design, kit), tmp_path / "ota.gds")
    assert hashlib.sha256(written.read_bytes()).hexdigest() == BEFORE[path]
