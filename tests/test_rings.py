import itertools

import gdstk
import pytest

from laddroopsizer.layout.rings import minimum_opening, ring_width, tap_ring
from laddroopsizer.layout.shapes import LayoutError


def shapes_on(cell, kit, name):
    layer, datatype = kit.layer(name)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


def box(x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1))


def assert_closed(cell, kit, name, ring):
    """The layer covers the band exactly, and nothing joins the opening to the outside."""
    merged = gdstk.boolean(shapes_on(cell, kit, name), [], "or")
    outside = gdstk.boolean(box(*ring.outer), merged, "not")
    assert len(outside) == 1
    opening = outside[0]
    assert opening.area() == pytest.approx(box(*ring.inner).area())
    (x0, y0), (x1, y1) = opening.bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx(ring.inner)
    band = box(*ring.outer).area() - box(*ring.inner).area()
    assert sum(polygon.area() for polygon in merged) == pytest.approx(band)


def min_gap(cell, kit, name):
    boxes = [polygon.bounding_box() for polygon in shapes_on(cell, kit, name)]
    gaps = []
    for (a0, a1), (b0, b1) in itertools.combinations(boxes, 2):
        dx = max(b0[0] - a1[0], a0[0] - b1[0], 0)
        dy = max(b0[1] - a1[1], a0[1] - b1[1], 0)
        gaps.append(max(dx, dy))
    return min(gaps)


@pytest.mark.parametrize("polarity, implant", [("p", "psdm"), ("n", "nsdm")])
def test_ring_is_closed_on_its_layers(kit, polarity, implant):
    cell = gdstk.Cell("ring")
    ring = tap_ring(cell, kit, polarity, (0, 0, 12.5, 7.3))
    for name in ("tap", "li", "met1"):
        assert_closed(cell, kit, name, ring)
    assert shapes_on(cell, kit, implant)
    assert bool(shapes_on(cell, kit, "nwell")) == (polarity == "n")
    assert shapes_on(cell, kit, "hvi")
    assert not shapes_on(cell, kit, "diff")


def test_contacts_keep_their_spacing_and_sit_on_the_tap(kit):
    cell = gdstk.Cell("ring")
    ring = tap_ring(cell, kit, "p", (0, 0, 9.35, 4.05))
    assert min_gap(cell, kit, "licon") >= kit.rule("licon.space") - 1e-9
    assert min_gap(cell, kit, "mcon") >= kit.rule("mcon.space") - 1e-9
    tap = gdstk.boolean(shapes_on(cell, kit, "tap"), [], "or")
    for name in ("licon", "mcon"):
        cuts = shapes_on(cell, kit, name)
        assert len(cuts) > 20
        assert not gdstk.boolean(cuts, tap, "not")
    assert ring.extent == pytest.approx((-0.18, -0.18, 9.53, 4.23))


def test_thin_ring_has_no_hvi(kit):
    cell = gdstk.Cell("ring")
    tap_ring(cell, kit, "n", (0, 0, 5, 5), thick_oxide=False)
    assert not shapes_on(cell, kit, "hvi")


def test_smallest_opening_draws_and_one_grid_step_less_fails(kit):
    side = 2 * ring_width(kit) + minimum_opening(kit)
    tap_ring(gdstk.Cell("ring"), kit, "p", (0, 0, side, 3))
    with pytest.raises(LayoutError, match="opening"):
        tap_ring(gdstk.Cell("ring"), kit, "p", (0, 0, side - kit.grid, 3))
    with pytest.raises(LayoutError, match="opening"):
        tap_ring(gdstk.Cell("ring"), kit, "p", (0, 0, 3, side - kit.grid))


def test_narrow_or_odd_width_fails(kit):
    width = ring_width(kit)
    tap_ring(gdstk.Cell("ring"), kit, "p", (0, 0, 5, 5), width=width + 2 * kit.grid)
    with pytest.raises(LayoutError, match="ring width"):
        tap_ring(gdstk.Cell("ring"), kit, "p", (0, 0, 5, 5), width=width - 2 * kit.grid)
    with pytest.raises(LayoutError, match="ring width"):
        tap_ring(gdstk.Cell("ring"), kit, "p", (0, 0, 5, 5), width=width + kit.grid)


def test_unknown_polarity_fails(kit):
    with pytest.raises(LayoutError, match="'p' or 'n'"):
        tap_ring(gdstk.Cell("ring"), kit, "x", (0, 0, 5, 5))
