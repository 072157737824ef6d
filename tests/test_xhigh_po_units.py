import json
import subprocess
import time
from pathlib import Path

import gdstk
import pytest

from laddroopsizer import magic
from laddroopsizer.layout import save
from laddroopsizer.layout.resistor import draw_resistor
from laddroopsizer.layout.rings import grow, ring_width, tap_ring
from laddroopsizer.layout.shapes import label, rect

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/xhigh_po_units.toml"
GDS = ROOT / "build/xhigh_po_units"
MODELS = "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
LENGTH = 2.0
SHORTEST = 0.51  # um, the drawer's least length


def cell_name(width, length=LENGTH):
    name = f"xhigh_po_unit_{width:g}".replace(".", "p")
    return name if length == LENGTH else f"{name}_l{length:g}".replace(".", "p")


CELLS = [(width, LENGTH) for width in WIDTHS] + [(0.35, SHORTEST)]


def unit_cell(kit, width, length=LENGTH):
    """One unit in a p-tap ring, its heads labelled A (top) and B (bottom) and the ring VSS."""
    name = cell_name(width, length)
    top = gdstk.Cell(name)
    unit = draw_resistor(kit, "res_xhigh_po", width, length, name=f"{name}_body")
    ends = unit.place(top, 0.0, 0.0)
    ring = tap_ring(top, kit, "p", grow(unit.poly, kit.rule("poly_res.space") + ring_width(kit)), thick_oxide=False)
    rect(top, kit, "psdm", *ring.extent)
    for text, box in (("A", ends["top"]), ("B", ends["bottom"]), ("VSS", ring.sides[0])):
        rect(top, kit, "met1_pin", *box)
        label(top, kit, "met1_label", text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return top


def run(*command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def signed_off(kit):
    """drc and lvs of the five units by signoff, then each unit extracted by signoff extract."""
    assert kit.device("res_xhigh_po").widths == WIDTHS
    GDS.mkdir(parents=True, exist_ok=True)
    for width, length in CELLS:
        save(unit_cell(kit, width, length), GDS / f"{cell_name(width, length)}.gds")
        (ROOT / f"build/extracted/{cell_name(width, length)}.spice").unlink(missing_ok=True)

    start = time.monotonic()
    output = run("signoff", "run", CONFIG, "--only", "drc,lvs")
    run("signoff", "extract", CONFIG, *(cell_name(width, length) for width, length in CELLS))
    print(f"signoff run --only drc,lvs and signoff extract of {len(CELLS)} units: {time.monotonic() - start:.1f} s")
    assert output.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL"), output
    return json.loads((ROOT / "build/signoff/xhigh_po_units/report.json").read_text())


@pytest.mark.parametrize("check", ["drc", "lvs"])
@pytest.mark.parametrize("width, length", CELLS)
def test_unit_passes(signed_off, check, width, length):
    name = cell_name(width, length)
    items = [item for item in signed_off["checks"][check]["items"] if item["name"].split("/")[0] == name]
    assert items, f"{check} judged nothing of {name}"
    assert all(item["status"] == "pass" for item in items), items


@pytest.mark.parametrize("width, length", CELLS)
def test_extracted_unit_has_the_drawn_size(signed_off, kit, width, length):
    widths = magic.fixed_widths(kit.root / MODELS)
    found = magic.resistors(ROOT / f"build/extracted/{cell_name(width, length)}.spice", widths)
    assert [(w, l) for _, _, w, l in found] == [(pytest.approx(width), pytest.approx(length))], found
