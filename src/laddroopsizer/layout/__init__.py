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


def write_gds(ldo, folder):
    """Write the GDS of each drawn cell, all of them drawn before the first is written."""
    tools.require_module("gdstk")
    from .decap_cell import draw_decap
    from .divider_cell import draw_divider
    from .ota_cell import draw_ota
    from .pass_cell import draw_pass
    from .top_cell import draw_top

    kit = kits.load(ldo.pass_device.kit)
    drawers = (draw_pass, draw_ota, draw_divider, draw_decap, draw_top)
    cells = {name: draw(ldo, kit) for name, draw in zip(ldo.cells, drawers)}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [save(cell, folder / f"{name}.gds") for name, cell in cells.items()]
