import argparse
import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from laddroopsizer import benches, corners, loop
from laddroopsizer.designs import default

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def margin(cells, folder, corner, vdd, iload):
    run_folder = Path(folder) / f"{corner}_{vdd:g}_{iload}"
    benches.run("loop", corners.corner(corner), cells, run_folder, [], {"vdd": vdd, "iload": iload})
    return loop.phase_margin(*loop.read_loop_gain(run_folder / loop.TABLE))[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="B3 of the default design with its tail at twice its width, on the "
                                     "schematic")
    parser.add_argument("--runs", default="build/twice_tail")
    args = parser.parse_args(argv)
    # twice the fingers, so twice the current from the same bias diode; the OTA cell draws at most 8, so the
    # doubled tail is netlisted only
    ldo = default()
    tail = ldo.ota.tail
    doubled = dataclasses.replace(ldo, ota=dataclasses.replace(ldo.ota, tail=dataclasses.replace(
        tail, w=round(2 * tail.w, 6), nf=2 * tail.nf)))
    print(f"tail {tail.w:g}/{tail.l:g} um in {tail.nf} fingers, doubled to {doubled.ota.tail.w:g} um in "
          f"{doubled.ota.tail.nf}")
    points = [(corner, vdd, iload) for corner in CORNERS for vdd in (2.4, 3.6) for iload in ("50u", "5m")]
    results = {}
    for label, design in (("as designed", ldo), ("tail doubled", doubled)):
        folder = Path(args.runs) / label.replace(" ", "_")
        cells = benches.schematic_cells(design, folder / "views")
        with ThreadPoolExecutor(4) as pool:
            found = list(pool.map(lambda point: margin(cells, folder, *point), points))
        results[label] = dict(zip(points, found))
    print("corner   VIN  load  as designed  tail doubled (deg)")
    for point in points:
        print(f"{point[0]:<8} {point[1]:<4g} {point[2]:<5} {results['as designed'][point]:>11.2f} "
              f"{results['tail doubled'][point]:>13.2f}")
    for label, found in results.items():
        worst = min(found, key=found.get)
        print(f"{label}: B3 worst {found[worst]:.2f} deg at {' '.join(map(str, worst))}, against at least 45")


if __name__ == "__main__":
    main()
