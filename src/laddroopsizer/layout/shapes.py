import gdstk

from ..errors import LadderError


class LayoutError(LadderError):
    pass


def snap(kit, value):
    return round(value / kit.grid) * kit.grid


def rect(cell, kit, layer, x0, y0, x1, y1):
    """A rectangle on a named kit layer, snapped to the grid."""
    number, datatype = kit.layer(layer)
    left, right = sorted((snap(kit, x0), snap(kit, x1)))
    bottom, top = sorted((snap(kit, y0), snap(kit, y1)))
    if right - left <= 0 or top - bottom <= 0:
        raise LayoutError(f"empty rectangle on {layer} at ({x0}, {y0})")
    shape = gdstk.rectangle((left, bottom), (right, top), layer=number, datatype=datatype)
    cell.add(shape)
    return shape


def label(cell, kit, layer, text, x, y):
    number, datatype = kit.layer(layer)
    cell.add(gdstk.Label(text, (snap(kit, x), snap(kit, y)), layer=number, texttype=datatype))


def shift(cell, dx, dy):
    """Move everything in cell by (dx, dy)."""
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for reference in cell.references:
        x, y = reference.origin
        reference.origin = (round(x + dx, 6), round(y + dy, 6))
    for text in cell.labels:
        x, y = text.origin
        text.origin = (round(x + dx, 6), round(y + dy, 6))
