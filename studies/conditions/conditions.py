"""The conditions of use that the rows hold under, run on the extracted default design with edited copies of the benches."""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from laddroopsizer import benches, corners, loop
from laddroopsizer.designs import default
from laddroopsizer.paths import BENCHES

SUPPLIES = (2.4, 3.6)

# EDITS OF THE BENCHES
# each is (deck, line of the deck, its replacement)
EDITS = {
    "source": ("droop", "Vin vin 0 {vdd}", "Vin vsource 0 {vdd}\nRsource vsource vseries {rsource}\nLsource vseries vin {lsource}"),
    "cload": ("loop", "Iload vout 0 {iload}", "Iload vout 0 {iload}\nCload vout 0 {cload}"),
    "ibias": ("quiescent", "Ibias vin ibias 1u", "Ibias vin ibias {ibias}"),
    "idle": ("droop", "Iload vout 0 pwl(0 0.5m 1u 0.5m 1.005u 5m", "Iload vout 0 pwl(0 0 1u 0 1.005u 5m"),
}

# after the release at 21 us the load stays at 0 until the return at 21 us + delay
# the release peak comes about 0.5 us after the release, so the lowest VOUT from 1 us after it is the dip behind it
AFTER_RELEASE = [
    "meas tran after_peak min v(vout) from=22.005u to=$&return",
    "let below = (v(vout) lt 1.746) * (time gt 21.005u) * (time lt return)",
    "let below_us = integ(below)",
    "let below_total_us = below_us[length(below_us) - 1] * 1e6",
    'echo "below_total_us = $&below_total_us"',
]


def edited(folder):
    """A copy of benches/ with one edited deck per edit, named after the edit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (deck, line, replacement) in EDITS.items():
        text = (BENCHES / f"{deck}.sp").read_text()
        if text.count(line) != 1:
            raise SystemExit(f"benches/{deck}.sp holds {text.count(line)} lines {line!r}, expected one")
        (folder / f"{name}.sp").write_text(text.replace(line, replacement))
    for deck in ("startup", "droop"):
        (folder / f"{deck}.sp").write_text((BENCHES / f"{deck}.sp").read_text())
    return folder


def cases():
    """(label, deck, corner name, VIN, parameters, figures, control lines) of every run."""
    found = []
    names = list(corners.read())
    for corner in names:
        for vdd in SUPPLIES:
            for ramp in ("10u", "1u"):
                ramp_end = f"{vdd}*{ramp}" if ramp == "10u" else ramp
                found.append((f"ramp {ramp if ramp == '1u' else '10 us/V'}", "startup", corner, vdd,
                              {"rload": "1T", "ramp_end": f"{{{ramp_end}}}"}, ["vout_peak"], []))
            for rsource in ("1u", "0.5", "1", "1.5"):
                found.append((f"source {rsource} ohm 1 nH", "source", corner, vdd,
                              {"rsource": rsource, "lsource": "1n"}, ["droop_mv"], []))
            for cload in ("100p", "1n"):
                for iload in ("0", "50u", "5m"):
                    found.append((f"cload {cload} at {iload}A", "cload", corner, vdd,
                                  {"cload": cload, "iload": iload}, ["pm_deg"], []))
            for ibias in ("1u", "1.1u", "1.15u", "1.2u"):
                found.append((f"ibias {ibias}A", "ibias", corner, vdd, {"ibias": ibias}, ["iq_ua"], []))
            found.append(("release, 60 us at 0 A", "droop", corner, vdd, {"delay": "60u"},
                          ["vout_peak", "after_peak", "below_total_us"], AFTER_RELEASE))
            found.append(("step from a settled 0 A", "idle", corner, vdd, {}, ["droop_mv"], []))
    return found


def run(job):
    index, (label, deck, corner_name, vdd, parameters, figures, control), decks, folder, cells = job
    corner = replace(corners.corner(corner_name), vdd=vdd)
    where = Path(folder) / f"{index:03d}"
    try:
        printed = [name for name in figures if name != "pm_deg"]
        _, values = benches.run(deck, corner, cells, where, printed, {"vdd": vdd, **parameters}, control, decks)
        if "pm_deg" in figures:
            values["pm_deg"] = loop.phase_margin(*loop.read_loop_gain(where / loop.TABLE))[0]
        return label, corner_name, vdd, values, None
    except Exception as error:  # a failed run is printed as such, never dropped
        return label, corner_name, vdd, {}, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/conditions")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    cells = benches.extracted_cells(default())
    decks = edited(Path(args.runs) / "benches")
    jobs = [(index, case, decks, args.runs, cells) for index, case in enumerate(cases())]
    failed = 0
    with ProcessPoolExecutor(args.jobs) as pool:
        for label, corner, vdd, values, error in pool.map(run, jobs):
            if error:
                failed += 1
                print(f"failed {label} {corner} {vdd:g} V: {error}")
                continue
            figures = " ".join(f"{name} = {value:.6g}" for name, value in values.items())
            print(f"{label:28s} {corner:8s} {vdd:g} V  {figures}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
