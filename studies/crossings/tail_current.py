"""The OTA's tail current with the tail tracking at no load, 50 uA and 5 mA, on the default design's schematic."""
import sys
from dataclasses import replace
from pathlib import Path

from laddroopsizer import benches, corners, crossings, spice
from laddroopsizer.designs import default

POINTS = (("tt", 3.0), ("ss_cold", 2.4), ("ss_hot", 2.4), ("ff_hot", 3.6), ("sf_hot_high", 2.4), ("ff_hot_high", 2.4))
LOADS = ("0", "50u", "5m")


def corner(name, vdd):
    if name in corners.read():
        return replace(corners.corner(name), vdd=vdd)
    return crossings.corner(name, vdd)


def main(folder="build/tail_current"):
    ldo = default()
    if ldo.ota.tracking is None:
        raise SystemExit("the default design has no tail tracking")
    cells = benches.schematic_cells(ldo, Path(folder) / "views")
    model = {label: device.model for label, device in (("ms", ldo.ota.tracking.sense), ("msm", ldo.ota.tracking.mirror),
                                                       ("mt", ldo.ota.tail))}
    print("| Corner | VIN (V) | Load | MS (uA) | MT (uA) | MSM (uA) | Tail (uA) |")
    print("|---|---|---|---|---|---|---|")
    for name, vdd in POINTS:
        at = corner(name, vdd)
        for load in LOADS:
            deck = "\n".join([
                "LDO tail current",
                corners.library_header(at),
                *[f'.include "{Path(cell).resolve()}"' for cell in cells],
                f"Vin vin 0 {vdd}", "Vref vref 0 1.2", "Ibias vin ibias 1u",
                "Xdut vin vout vout vref ibias 0 ldo18", f"Iload vout 0 {load}",
                f".nodeset v(vout)=1.8 v(xdut.gate)={vdd - 1.2:g} v(xdut.vfb)=1.2",
                ".control", "op",
                *[f"let {label}_ua = abs(@m.xdut.xota.x{label}.m{model[label]}[id]) * 1e6" for label in model],
                *[f'echo "{label}_ua = $&{label}_ua"' for label in model],
                ".endc", ".end", "",
            ])
            log = spice.run(deck, Path(folder) / f"{name}_{vdd:g}_{load}")
            values = spice.parse(log, [f"{label}_ua" for label in model])
            tail = values["mt_ua"] + values["msm_ua"]
            print(f"| {name} | {vdd:g} | {load}A | {values['ms_ua']:.3f} | {values['mt_ua']:.2f} | "
                  f"{values['msm_ua']:.3f} | {tail:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
