import datetime
from pathlib import Path

from .. import kits, tools

# a fixed library date keeps a rebuilt GDS equal to the last one
STAMP = datetime.datetime(2000, 1, 1)


def save(drawn, path):
    """Write a gdstk Cell, with every cell below it, or a whole Library."""
    gdstk = tools.require_module("gdstk")
    if isinstance(drawn, gdstk.Library):
        library = drawn
    else:
        library = gdstk.Library()
        library.add(drawn, *drawn.dependencies(True))
    library.write_gds(path, timestamp=STAMP)
    return path


def draw(ldo, kit):
    """{name: gdstk Cell} of every cell of the block, subcells first, each drawn once and referenced by the top cell."""
    tools.require_module("gdstk")
    from . import floorplan
    from .decap_cell import draw_decap
    from .divider_cell import draw_divider
    from .ota_cell import draw_ota
    from .pass_cell import draw_pass
    from .top_cell import draw_top

    device, ota, divider = draw_pass(ldo, kit), draw_ota(ldo, kit), draw_divider(ldo, kit)
    column = floorplan.column(ldo, kit, *(floorplan.outline(kit, cell) for cell in (device, ota, divider)))
    decap = draw_decap(ldo, kit, floorplan.decap_rows(ldo, kit, column))
    subcells = (device, ota, divider, decap)
    return dict(zip(ldo.cells, (*subcells, draw_top(ldo, kit, subcells, column))))


def write_gds(ldo, folder):
    """Write the GDS of each drawn cell, all of them drawn before the first is written."""
    cells = draw(ldo, kits.load(ldo.pass_device.kit))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [save(cell, folder / f"{name}.gds") for name, cell in cells.items()]
