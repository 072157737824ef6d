import math

from .shapes import LayoutError, rect, snap

# metal below, cut, metal above
STACK = (("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4"))
METALS = ("li", "met1", "met2", "met3", "met4")


def cut_count(kit, cut, length):
    size, space = kit.rule(f"{cut}.size"), kit.rule(f"{cut}.space")
    return max(0, math.floor(round((length + space) / (size + space), 6)))


def cut_row(kit, cut, start, end):
    """Lower edges of as many cuts as fit between start and end, centred."""
    size, space = kit.rule(f"{cut}.size"), kit.rule(f"{cut}.space")
    count = cut_count(kit, cut, end - start)
    used = count * size + (count - 1) * space
    first = start + math.floor(round((end - start - used) / 2 / kit.grid, 6)) * kit.grid
    return [snap(kit, first + index * (size + space)) for index in range(count)]


def cut_array(cell, kit, cut, x0, y0, x1, y1):
    """Cuts filling the box on the kit's pitch; fails when not even one fits."""
    size = kit.rule(f"{cut}.size")
    columns, rows = cut_row(kit, cut, x0, x1), cut_row(kit, cut, y0, y1)
    if not columns or not rows:
        raise LayoutError(f"no {cut} fits in {x1 - x0:.3f} x {y1 - y0:.3f} um at ({x0:.3f}, {y0:.3f})")
    for x in columns:
        for y in rows:
            rect(cell, kit, cut, x, y, x + size, y + size)
    return len(columns) * len(rows)


def margin(kit, lower, cut, upper):
    """Distance from a pad's edge to its cuts, so that both metals enclose them on every side."""
    names = [f"{metal}.{cut}_enclosure_end" for metal in (lower, upper)]
    return max(kit.rule(name) for name in names if name in kit.rules)


def via_stack(cell, kit, bottom, top, x0, y0, x1, y1):
    """Pads of one box on every metal from bottom to top, joined by as many cuts as fit."""
    if bottom not in METALS or top not in METALS or METALS.index(bottom) >= METALS.index(top):
        raise LayoutError(f"a via stack runs up the metals {', '.join(METALS)}, not from {bottom} to {top}")
    steps = STACK[METALS.index(bottom):METALS.index(top)]
    width, height = x1 - x0, y1 - y0

    # PADS
    for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        if min(width, height) < kit.rule(f"{metal}.width") - 1e-9 or width * height < kit.rule(f"{metal}.area") - 1e-9:
            raise LayoutError(f"a {width:.3f} x {height:.3f} um pad is below the {metal} width or area")
        rect(cell, kit, metal, x0, y0, x1, y1)

    # CUTS
    count = 0
    for lower, cut, upper in steps:
        inset = margin(kit, lower, cut, upper)
        count += cut_array(cell, kit, cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    return count
