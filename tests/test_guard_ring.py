import os
import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from laddroopsizer.block import starting_design
from laddroopsizer.checks import guard_ring
from laddroopsizer.checks.guard_ring import GuardRingError, check
from laddroopsizer.errors import KitError
from laddroopsizer.layout import save
from laddroopsizer.layout.ota_cell import draw_ota
from laddroopsizer.layout.rings import ring_width, tap_ring
from laddroopsizer.layout.shapes import label, rect

OTA = "ldo18_ota"
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def ota_gds(kit, tmp_path_factory):
    return save(draw_ota(starting_design(), kit), tmp_path_factory.mktemp("ota") / f"{OTA}.gds")


# HELPERS

def on(cell, kit, name):
    layer, datatype = kit.layer(name)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def middle(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def edited(path, target, change):
    """A copy of the OTA GDS with change applied to its top cell."""
    library = gdstk.read_gds(path)
    top = next(cell for cell in library.cells if cell.name == OTA)
    change(top)
    library.write_gds(target)
    return target


def guard_bands(cell, kit):
    """The top cell's tap shapes on the outer edge of all its taps, which are the guard ring's sides."""
    taps = on(cell, kit, "tap")
    boxes = [box_of(polygon) for polygon in taps]
    edge = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    return [polygon for polygon in taps if any(abs(a - b) < 1e-6 for a, b in zip(box_of(polygon), edge))]


def gate(cell, kit, x0, y0, x1, y1):
    """A channel of exactly (x0, y0, x1, y1), the diffusion running past it on both sides."""
    rect(cell, kit, "diff", x0 - 0.5, y0, x1 + 0.5, y1)
    rect(cell, kit, "poly", x0, y0 - 0.3, x1, y1 + 0.3)


def guarded(cell, kit, outer, tied=True):
    ring = tap_ring(cell, kit, "p", outer)
    if tied:
        label(cell, kit, "met1_label", "VSS", *middle(ring.sides[0]))
    return ring


def failing(result):
    return [verdict for verdict in result.verdicts if not verdict.passed]


# DRAWN CELLS

def test_drawn_ota_passes(ota_gds):
    result = check(ota_gds, OTA)
    assert result.passed
    assert len(result.verdicts) == 20
    assert {verdict.kind for verdict in result.verdicts} == {"gate"}


def test_drawn_divider_passes(kit, tmp_path):
    # imported here so that the other cases still run while the divider cell is not in the tree
    from laddroopsizer.layout.divider_cell import draw_divider

    design = starting_design()
    path = save(draw_divider(design, kit), tmp_path / "ldo18_divider.gds")
    result = check(path, "ldo18_divider")
    assert result.passed
    units = design.divider.upper.units + design.divider.lower.units
    assert [verdict.kind for verdict in result.verdicts] == ["resistor"] * (units + 2)  # a dummy at each end


def test_cli_prints_a_line_per_device_and_pass(ota_gds):
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    run = subprocess.run([sys.executable, "-m", "laddroopsizer.checks.guard_ring", str(ota_gds), OTA],
                         capture_output=True, text=True, cwd=ROOT, env=environment)
    lines = run.stdout.splitlines()
    assert run.returncode == 0, run.stdout + run.stderr
    assert len(lines) == 21 and lines[-1] == "PASS"


# BROKEN RINGS

def test_a_one_step_gap_in_the_ring_fails(ota_gds, kit, tmp_path):
    def cut(top):
        band = min(guard_bands(top, kit), key=lambda polygon: box_of(polygon)[3])  # the bottom side
        x0, y0, x1, y1 = box_of(band)
        x = round((x0 + x1) / 2 / kit.grid) * kit.grid
        gap = gdstk.rectangle((x, y0 - 1), (x + kit.grid, y1 + 1))
        top.remove(band)
        top.add(*gdstk.boolean(band, gap, "not", layer=band.layer, datatype=band.datatype))

    result = check(edited(ota_gds, tmp_path / "gap.gds", cut), OTA)
    assert not result.passed
    assert not any(verdict.closed for verdict in result.verdicts)
    assert "not inside a closed p-tap ring" in result.lines()[0]


def test_no_ring_fails(ota_gds, kit, tmp_path):
    result = check(edited(ota_gds, tmp_path / "no_ring.gds", lambda top: top.remove(*guard_bands(top, kit))), OTA)
    assert len(failing(result)) == 20
    assert result.lines()[-1] == "FAIL"


def well_ring_middle(top, kit):
    """A point on the n-tap ring's bottom band, which carries VIN on its met1."""
    guard = guard_bands(top, kit)
    inner = [polygon for polygon in on(top, kit, "tap") if polygon not in guard]
    return middle(box_of(max(inner, key=lambda polygon: polygon.area())))


def move_vss(top, point):
    next(text for text in top.labels if text.text == "VSS").origin = point


@pytest.mark.parametrize("change", [
    pytest.param(lambda top, kit: move_vss(top, (-5, -5)), id="label_off_metal"),
    pytest.param(lambda top, kit: move_vss(top, well_ring_middle(top, kit)), id="label_on_vin"),
    pytest.param(lambda top, kit: top.remove(*on(top, kit, "mcon")), id="ring_mcons_cut"),
])
def test_a_ring_not_tied_to_vss_fails(ota_gds, kit, tmp_path, change):
    result = check(edited(ota_gds, tmp_path / "untied.gds", lambda top: change(top, kit)), OTA)
    assert all(verdict.closed and not verdict.tied for verdict in result.verdicts)
    assert not result.passed
    assert "not tied to VSS" in result.lines()[0]


@pytest.mark.parametrize("side", ["left", "right"])
def test_a_gate_outside_the_ring_fails(ota_gds, kit, tmp_path, side):
    def add(top):
        x0, y0, x1, y1 = box_of(top)
        x = x0 - 3 if side == "left" else x1 + 2
        gate(top, kit, x, y0, x + 0.5, y0 + 1)

    result = check(edited(ota_gds, tmp_path / "outside.gds", add), OTA)
    assert len(result.verdicts) == 21
    assert len(failing(result)) == 1
    assert result.lines()[-1] == "FAIL"


# LIMITS

@pytest.mark.parametrize("step, passed", [(0, True), (1, False)])
def test_a_gate_one_step_into_the_ring_fails(kit, tmp_path, step, passed):
    cell = gdstk.Cell("edge")
    width = ring_width(kit)
    guarded(cell, kit, (0, 0, 10, 10))
    gate(cell, kit, width - step * kit.grid, 4, width + 0.5, 6)
    assert check(save(cell, tmp_path / "edge.gds"), "edge").passed is passed


@pytest.mark.parametrize("tied", ["left", "right"])
def test_one_untied_ring_fails_its_own_gate_in_either_order(kit, tmp_path, tied):
    cell = gdstk.Cell("pair")
    guarded(cell, kit, (0, 0, 10, 10), tied == "left")
    guarded(cell, kit, (20, 0, 30, 10), tied == "right")
    gate(cell, kit, 4, 4, 5, 6)
    gate(cell, kit, 24, 4, 25, 6)
    result = check(save(cell, tmp_path / "pair.gds"), "pair")
    assert not result.passed
    [untied] = failing(result)
    assert (untied.box[0] < 10) == (tied == "right")


@pytest.mark.parametrize("tied", ["inner", "outer"])
def test_nested_rings_pass_when_either_is_tied(kit, tmp_path, tied):
    cell = gdstk.Cell("nested")
    guarded(cell, kit, (0, 0, 20, 20), tied == "outer")
    guarded(cell, kit, (5, 5, 15, 15), tied == "inner")
    gate(cell, kit, 9, 9, 10, 11)
    assert check(save(cell, tmp_path / "nested.gds"), "nested").passed


# RESISTORS

@pytest.mark.parametrize("x, passed", [(4, True), (12, False)])
def test_resistor_body_inside_and_outside(kit, tmp_path, x, passed):
    cell = gdstk.Cell("resistor")
    guarded(cell, kit, (0, 0, 10, 10))
    rect(cell, kit, "poly", x, 2, x + 0.35, 8)
    rect(cell, kit, "poly_res", x, 3, x + 0.35, 7)
    result = check(save(cell, tmp_path / "resistor.gds"), "resistor", devices="resistor")
    assert [verdict.kind for verdict in result.verdicts] == ["resistor"]
    assert result.passed is passed


@pytest.mark.parametrize("x, passed", [(4, True), (12, False)])
def test_resistor_drawn_with_only_urpm_is_found(kit, tmp_path, x, passed):
    cell = gdstk.Cell("urpm_only")
    guarded(cell, kit, (0, 0, 10, 10))
    rect(cell, kit, "poly", x, 2, x + 0.35, 8)
    rect(cell, kit, "urpm", x - 0.2, 1.8, x + 0.55, 8.2)
    result = check(save(cell, tmp_path / "urpm_only.gds"), "urpm_only", devices="resistor")
    assert [verdict.kind for verdict in result.verdicts] == ["resistor"]
    assert result.passed is passed


@pytest.mark.parametrize("step, passed", [(0, True), (1, False)])
def test_a_resistor_body_one_step_into_the_ring_fails(kit, tmp_path, step, passed):
    cell = gdstk.Cell("edge")
    width = ring_width(kit)
    guarded(cell, kit, (0, 0, 10, 10))
    x = width - step * kit.grid
    rect(cell, kit, "poly", x, 2, x + 0.35, 8)
    rect(cell, kit, "poly_res", x, 3, x + 0.35, 7)
    result = check(save(cell, tmp_path / "edge.gds"), "edge", devices="resistor")
    assert [verdict.kind for verdict in result.verdicts] == ["resistor"]
    assert result.passed is passed


# BAD INPUT

def fails_everywhere(path, cell, match, capsys, **options):
    with pytest.raises(GuardRingError, match=match):
        check(path, cell, **options)
    assert guard_ring.main([str(path), cell]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "FAIL"


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    fails_everywhere(path, OTA, "cannot be read", capsys)


def test_missing_gds_fails(tmp_path, capsys):
    fails_everywhere(tmp_path / "missing.gds", OTA, "no GDS file", capsys)


def test_missing_cell_fails(ota_gds):
    with pytest.raises(GuardRingError, match="no cell ldo18_divider"):
        check(ota_gds, "ldo18_divider")


def test_no_device_fails(ota_gds, kit, tmp_path):
    with pytest.raises(GuardRingError, match="no device of the kind 'resistor'"):
        check(ota_gds, OTA, devices="resistor")
    cell = gdstk.Cell("empty")
    guarded(cell, kit, (0, 0, 10, 10))
    with pytest.raises(GuardRingError, match="no device"):
        check(save(cell, tmp_path / "empty.gds"), "empty")


def test_no_vss_label_fails(ota_gds, tmp_path, capsys):
    def unlabel(top):
        top.remove(*[text for text in top.labels if text.text == "VSS"])

    path = edited(ota_gds, tmp_path / "unlabelled.gds", unlabel)
    fails_everywhere(path, OTA, "no VSS label", capsys)


def test_bad_arguments_fail(ota_gds, capsys):
    with pytest.raises(GuardRingError, match="devices is one of"):
        check(ota_gds, OTA, devices="capacitor")
    assert guard_ring.main([str(ota_gds)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "FAIL"


def test_unknown_kit_fails(ota_gds):
    with pytest.raises(KitError, match="nokit"):
        check(ota_gds, OTA, kit="nokit")
