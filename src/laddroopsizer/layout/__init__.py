import datetime
import importlib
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


def ota_drawer():
    try:
        module = importlib.import_module(f"{__name__}.ota_cell")
    except ModuleNotFoundError as error:
        if error.name != f"{__name__}.ota_cell":
            raise
        return None
    return module.draw_ota


def write_gds(ldo, folder):
    """Write the GDS of each cell drawn so far: the pass device always, the OTA once it has a drawer."""
    tools.require_module("gdstk")
    from .pass_cell import draw_pass

    kit = kits.load(ldo.pass_device.kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = [save(draw_pass(ldo, kit), folder / f"{ldo.name}_pass.gds")]
    draw_ota = ota_drawer()
    if draw_ota is not None:
        written.append(save(draw_ota(ldo, kit), folder / f"{ldo.name}_ota.gds"))
    return written
