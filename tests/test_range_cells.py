import dataclasses
import json
import subprocess
import time
import tomllib
from pathlib import Path

import pytest

from laddroopsizer import designs, netlist
from laddroopsizer.block import Divider, TailTracking
from laddroopsizer.devices import Mosfet, Resistor
from laddroopsizer.layout import save
from laddroopsizer.layout.divider_cell import draw_divider
from laddroopsizer.layout.ota_cell import draw_ota

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/range_cells.toml"
FOLDER = ROOT / "build/range_cells"

# pair nf, mirror nf, tail nf, and um per finger of each
OTAS = ((4, 2, 2, 10, 5, 5), (6, 3, 3, 10, 5, 5), (16, 8, 8, 10, 5, 5), (2, 8, 8, 10, 5, 5), (16, 1, 1, 10, 5, 5),
        (10, 5, 7, 5, 5, 2.5), (12, 6, 4, 20, 10, 10), (14, 7, 6, 15, 2.5, 5), (8, 4, 5, 20, 10, 10))
# The OTA shape as above, or None for the known point's, and W of the tracking sense, diode and mirror, each one
# finger. The drawer is signed off for sense 5 to 50 um and diode and mirror 2.5 to 20 um.
TRACKED = ((None, 5, 2.5, 2.5), (None, 50, 20, 20), (OTAS[3], 50, 2.5, 20), (OTAS[4], 5, 20, 2.5),
           ((2, 1, 1, 10, 2.5, 2.5), 50, 20, 20))
# RF1 units, width and length of a unit
DIVIDERS = ((1, 0.35, 1.3), (3, 0.35, 1.3), (4, 0.35, 0.51), (1, 1.41, 9), (3, 1.41, 9), (4, 1.41, 9), (1, 5.73, 2),
            (3, 5.73, 4), (4, 2.85, 20), (2, 0.69, 5))


def shaped(ota, shape):
    pair, mirror, tail, pair_finger, mirror_finger, tail_finger = shape
    return dataclasses.replace(
        ota,
        input_pair=dataclasses.replace(ota.input_pair, w=pair_finger * pair, nf=pair),
        mirror=dataclasses.replace(ota.mirror, w=mirror_finger * mirror, nf=mirror),
        tail=dataclasses.replace(ota.tail, w=tail_finger * tail, nf=tail),
    )


def variants():
    """{cell: (design, drawer)} of the OTA and divider sizes at the edges of the search's ranges."""
    known = designs.read(ROOT / "designs/known_point.toml")
    found = {}
    for index, shape in enumerate(OTAS):
        found[f"ota{index}_ota"] = (dataclasses.replace(known, name=f"ota{index}", ota=shaped(known.ota, shape)),
                                    draw_ota)
    for index, (shape, sense, diode, mirror) in enumerate(TRACKED, start=len(OTAS)):
        tracking = TailTracking(sense=Mosfet("pfet_g5v0d10v5", w=sense, l=known.pass_device.l),
                                diode=Mosfet("nfet_g5v0d10v5", w=diode, l=2),
                                mirror=Mosfet("nfet_g5v0d10v5", w=mirror, l=2))
        ota = dataclasses.replace(known.ota if shape is None else shaped(known.ota, shape), tracking=tracking)
        found[f"ota{index}_ota"] = (dataclasses.replace(known, name=f"ota{index}", ota=ota), draw_ota)
    for index, (units, width, length) in enumerate(DIVIDERS):
        unit = Resistor("res_xhigh_po", w=width, l=length, units=units)
        divider = Divider(upper=unit, lower=dataclasses.replace(unit, units=2 * units))
        found[f"divider{index}_divider"] = (dataclasses.replace(known, name=f"divider{index}", divider=divider),
                                            draw_divider)
    return found


@pytest.fixture(scope="module")
def signed_off(kit):
    """drc and lvs of every variant by signoff."""
    cells = variants()
    assert tomllib.loads((ROOT / CONFIG).read_text())["library"]["cells"] == list(cells)
    FOLDER.mkdir(parents=True, exist_ok=True)
    for name, (design, draw) in cells.items():
        save(draw(design, kit), FOLDER / f"{name}.gds")
        (FOLDER / f"{name}.spice").write_text(f"{netlist.HEADER}\n{netlist.views(design)[name]}\n")

    start = time.monotonic()
    result = subprocess.run(["signoff", "run", CONFIG, "--only", "drc,lvs"], cwd=ROOT, capture_output=True, text=True)
    print(f"signoff run --only drc,lvs of {len(cells)} cells: {time.monotonic() - start:.1f} s")
    assert result.stdout.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL"), result.stdout + result.stderr
    return json.loads((ROOT / "build/signoff/range_cells/report.json").read_text())


@pytest.mark.parametrize("check", ["drc", "lvs"])
@pytest.mark.parametrize("name", list(variants()))
def test_variant_passes(signed_off, check, name):
    items = [item for item in signed_off["checks"][check]["items"] if item["name"].split("/")[0] == name]
    assert items, f"{check} judged nothing of {name}"
    assert all(item["status"] == "pass" for item in items), items
