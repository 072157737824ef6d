import sys
import tempfile
from dataclasses import replace
from pathlib import Path

from laddroopsizer import benches, corners, spice
from laddroopsizer.block import starting_design

RUNS = (
    ("regulation", {}),
    ("quiescent", {}),
    ("loop", {"iload": "0"}),
    ("loop", {"iload": "50u"}),
    ("loop", {"iload": "5m"}),
    ("psrr", {}),
    ("zout", {"iload": "50u"}),
)
WINDOW = (1.746, 1.854)


def stripped(folder):
    # every bench deck without its .nodeset line
    for deck in benches.BENCHES.glob("*.sp"):
        lines = [line for line in deck.read_text().splitlines() if not line.lower().startswith(".nodeset")]
        (folder / deck.name).write_text("\n".join(lines) + "\n")
    return folder


def main(run_folder):
    ldo = starting_design()
    counts = {"inside": 0, "dead": 0, "voided": 0}
    with tempfile.TemporaryDirectory() as scratch:
        decks = stripped(Path(scratch))
        for name in ("tt", "ss_cold", "ss_hot", "ff_hot"):
            for vdd in (2.4, 3.6):
                corner = replace(corners.corner(name), vdd=vdd)
                words = []
                for bench, parameters in RUNS:
                    label = bench + parameters.get("iload", "")
                    folder = Path(run_folder) / f"{name}_{vdd:g}_{label}"
                    cells = benches.schematic_cells(ldo, folder)
                    try:
                        log = spice.run(benches.deck(bench, corner, cells, parameters, benches=decks), folder)
                        vout = spice.parse(log, ["vout_op"])["vout_op"]
                    except spice.SpiceError:
                        counts["voided"] += 1
                        words.append(f"{label} voided")
                        continue
                    counts["inside" if WINDOW[0] <= vout <= WINDOW[1] else "dead"] += 1
                    words.append(f"{label} {vout:.3f}")
                print(f"{name} {vdd:g} V: " + ", ".join(words))
    print(", ".join(f"{count} {state}" for state, count in counts.items()))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/studies/without_nodeset")
