import gdstk
import pytest

from laddroopsizer.block import PASS_PINS, starting_design
from laddroopsizer.layout.mosfet import draw_mosfet
from laddroopsizer.layout.pass_cell import draw_pass
from laddroopsizer.layout.shapes import LayoutError
from laddroopsizer.layout.vias import via_stack


@pytest.fixture(scope="module")
def pass_cell(kit):
    return draw_pass(starting_design(), kit)


def on(kit, cell, name):
    layer, datatype = kit.layer(name)
    return cell.get_polygons(layer=layer, datatype=datatype)


def size(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round(x1 - x0, 6), round(y1 - y0, 6)


@pytest.mark.parametrize("kind, implant", [("nfet_g5v0d10v5", "nsdm"), ("pfet_g5v0d10v5", "psdm")])
def test_smallest_device_draws(kit, kind, implant):
    device = draw_mosfet(kit, kind, 0.42, 0.5, 1)
    assert [size(polygon)[1] for polygon in on(kit, device.cell, "diff")] == [0.42]
    assert len(on(kit, device.cell, "tap")) == 2
    assert on(kit, device.cell, implant) and on(kit, device.cell, "hvi") and on(kit, device.cell, "npc")
    assert bool(on(kit, device.cell, "nwell")) == kind.startswith("p")
    assert bool(on(kit, device.cell, "hvntm")) == kind.startswith("n")
    assert all(device.terminals[net] for net in ("source", "drain", "gate", "body"))


@pytest.mark.parametrize("width, length, fingers", [(0.415, 0.5, 1), (0.42, 0.495, 1), (0.4225, 0.5, 1), (0.42, 0.5, 0)])
def test_below_the_minimum_fails(kit, width, length, fingers):
    with pytest.raises(LayoutError):
        draw_mosfet(kit, "nfet_g5v0d10v5", width, length, fingers)


def test_thin_oxide_and_unknown_sides_fail(kit):
    with pytest.raises(LayoutError, match="thick-oxide"):
        draw_mosfet(kit, "nfet_01v8", 1, 0.5, 1)
    with pytest.raises(LayoutError, match="sides"):
        draw_mosfet(kit, "nfet_g5v0d10v5", 1, 0.5, 1, taps=("top",))


def test_dummies_sit_on_the_body(kit):
    plain = draw_mosfet(kit, "pfet_g5v0d10v5", 2, 1, 3)
    padded = draw_mosfet(kit, "pfet_g5v0d10v5", 2, 1, 3, dummies=1)
    gates = [polygon for polygon in on(kit, padded.cell, "poly") if size(polygon)[1] > 2]
    assert len(gates) == 5
    assert len(on(kit, padded.cell, "diff")) == 3
    assert {net: len(boxes) for net, boxes in padded.terminals.items() if net != "body"} == \
        {net: len(boxes) for net, boxes in plain.terminals.items() if net != "body"}
    assert len(padded.terminals["body"]) == len(plain.terminals["body"]) + 6


def test_via_stack_fills_each_level_and_refuses_a_small_pad(kit):
    cell = gdstk.Cell("stack")
    assert via_stack(cell, kit, "met1", "met3", 0, 0, 1, 1) == 9 + 4
    with pytest.raises(LayoutError, match="met3"):
        via_stack(cell, kit, "met2", "met3", 0, 0, 0.45, 0.45)
    with pytest.raises(LayoutError):
        via_stack(cell, kit, "met2", "met1", 0, 0, 1, 1)


def test_pass_cell_is_the_netlists_array(kit, pass_cell):
    device = starting_design().pass_device
    gates = [polygon for polygon in on(kit, pass_cell, "poly") if size(polygon)[1] > device.finger_width]
    assert len(gates) == device.nf * device.mult
    assert [size(polygon)[1] for polygon in on(kit, pass_cell, "diff")] == [device.finger_width] * device.mult


def test_pass_cell_ports_are_labelled_on_metal(kit, pass_cell):
    metal = on(kit, pass_cell, "met2")
    pins = on(kit, pass_cell, "met2_pin")
    labels = [text for text in pass_cell.get_labels(depth=0) if (text.layer, text.texttype) == kit.layer("met2_label")]
    assert sorted(text.text for text in labels) == sorted(PASS_PINS)
    for text in labels:
        assert any(polygon.contain(text.origin) for polygon in metal)
        assert any(polygon.contain(text.origin) for polygon in pins)


def test_pass_cell_is_compact(pass_cell):
    (x0, y0), (x1, y1) = pass_cell.bounding_box()
    assert (x0, y0) == (0, 0)
    assert (x1 - x0) * (y1 - y0) < 22000  # a tenth of the block's 0.22 mm2
