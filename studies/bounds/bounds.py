import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from laddroopsizer import benches, corners, designs, netlist, spice
from laddroopsizer.model import droop, ngspice

HERE = Path(__file__).resolve().parent
DESIGNS = {
    "start": "designs/start.toml",
    "known_point": "designs/known_point.toml",
    "known_point_no_cff": "designs/known_point_no_cff.toml",
}
CORNERS = ("ss_hot", "ff_hot")
SUPPLIES = (2.4, 3.6)
DELAYS = ("0.1u", "0.3u", "1u", "2u", "3u", "10u")
THREADS = 2  # ngspice runs at once
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# SWEEP OF THE PASS DEVICE
# drain voltages: VIN less VOUT at 1.8 V, and VOUT 0.2 and 0.4 V lower as in a droop
DRAIN = {2.4: (0.6, 0.8, 1.0), 3.6: (1.8, 2.0, 2.2)}
CURRENTS = (1e-6, 10e-6, 22e-6, 32e-6, 49e-6, 100e-6, 1e-3, 5e-3)  # A, the whole pass device
LOW, HIGH = 49e-6, 5e-3  # A, the bound's two ends

# DROOP BENCH PROBES
DROOP_FIGURES = ("droop_mv", "vout_peak", "return_mv")
PROBE_FIGURES = (
    "ipass_loaded", "vsg_loaded", "idiv_loaded",
    "t_peak", "vsg_peak", "ipass_peak", "idiv_peak", "ipass_least", "vsg_least",
    "ipass_return", "vsg_return", "vout_return", "idiv_return",
    "t_low", "vsg_low", "ipass_low",
)


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def run_all(jobs):
    with ThreadPoolExecutor(THREADS) as pool:
        return list(pool.map(lambda job: job(), jobs))


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path}")


# PASS DEVICE SWEEP

def sweep(ldo, name, vdd, vds, folder):
    """Vsg against the current of the whole pass device (every instance) at one drain voltage."""
    corner = replace(corners.corner(name), vdd=vdd)
    device = ldo.pass_device
    parameters = {"vds": vds, "width": device.w, "fingers": device.nf}
    benches.run("pass_sweep", corner, [], folder, [], parameters, benches=HERE)
    vsg, current = read_sweep(Path(folder) / "sweep.txt")
    return vsg, [value * device.mult for value in current]


def read_sweep(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["v-sweep", "i(vd)"]:
        raise spice.SpiceError(f"{path}: not a sweep of i(vd)")
    vsg, current = [], []
    for words in lines[1:]:
        vsg.append(spice.number(words[0], "vsg"))
        current.append(spice.number(words[1], "i(vd)"))
    return vsg, current


def vsg_at(vsg, current, target):
    """Vsg where the current crosses TARGET, interpolated in log current."""
    for index in range(1, len(vsg)):
        if current[index - 1] < target <= current[index]:
            low, high = math.log(current[index - 1]), math.log(current[index])
            share = (math.log(target) - low) / (high - low)
            return vsg[index - 1] + share * (vsg[index] - vsg[index - 1])
    raise spice.SpiceError(f"the sweep never reaches {target:g} A")


def slope_at(vsg, current, target, span=1.1):
    """dVsg/d ln(I) at TARGET, from the points at TARGET / SPAN and TARGET * SPAN."""
    return (vsg_at(vsg, current, target * span) - vsg_at(vsg, current, target / span)) / (2 * math.log(span))


def least_slope(vsg, current, low, high, steps=200):
    ratio = (high / low) ** (1 / steps)
    return min(slope_at(vsg, current, low * ratio**index) for index in range(1, steps))


def pass_sweeps(run_folder, design="start"):
    ldo = designs.read(DESIGNS[design])
    rows = []
    jobs = []
    for name in CORNERS:
        for vdd in SUPPLIES:
            for vds in DRAIN[vdd]:
                folder = Path(run_folder) / "sweep" / f"{design}_{name}_{vdd:g}_{vds:g}"
                jobs.append(lambda name=name, vdd=vdd, vds=vds, folder=folder: (name, vdd, vds, sweep(ldo, name, vdd, vds, folder)))
    for name, vdd, vds, (vsg, current) in run_all(jobs):
        thermal = thermal_voltage(corners.corner(name).temp)
        row = {"design": design, "corner": name, "vdd": vdd, "vds": vds, "ut_mv": thermal * 1e3}
        for target in CURRENTS:
            row[f"vsg_{target * 1e6:g}u"] = vsg_at(vsg, current, target)
            row[f"slope_{target * 1e6:g}u_mv"] = slope_at(vsg, current, target) * 1e3
        least = least_slope(vsg, current, 1e-6, HIGH)
        row["least_slope_mv"] = least * 1e3
        row["n"] = least / thermal
        row["dvsg_49u_5m_mv"] = (vsg_at(vsg, current, HIGH) - vsg_at(vsg, current, LOW)) * 1e3
        row["weak_bound_mv"] = least * math.log(HIGH / LOW) * 1e3
        rows.append(row)
        print(
            f"{name} {vdd:g} V vds {vds:g}: n UT {least * 1e3:.1f} mV (n {least / thermal:.3f}), "
            f"slope at 49 uA {row['slope_49u_mv']:.1f} mV and at 5 mA {row['slope_5000u_mv']:.1f} mV, "
            f"Vsg 49 uA to 5 mA {row['dvsg_49u_5m_mv']:.1f} mV, weak-inversion bound {row['weak_bound_mv']:.1f} mV"
        )
    write_csv(Path(run_folder) / f"sweep_{design}.csv", rows)
    return rows


# DROOP BENCH WITH PROBES

def probe_file(ldo, folder):
    """A .save list for the pass device's current and the divider's, included beside the cells."""
    device = ngspice.mosfet_paths(ldo)["MP"][0]
    path = Path(folder) / "probes.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f".save all @{device}[id] @r.xdut.xdivider.xrf1_1.rend1[i]\n")
    return path


def probe_control(ldo):
    device = ngspice.mosfet_paths(ldo)["MP"][0]
    return [
        f"let ipass = {ldo.pass_device.mult}*@{device}[id]",
        "let idiv = abs(@r.xdut.xdivider.xrf1_1.rend1[i])",
        "let vsg = v(vin) - v(xdut.gate)",
        "meas tran ipass_loaded find ipass at=21u",
        "meas tran vsg_loaded find vsg at=21u",
        "meas tran idiv_loaded find idiv at=21u",
        "meas tran at_t_peak max_at v(vout) from=21u to=$&stop",
        'echo "t_peak = $&at_t_peak"',
        "meas tran vsg_peak find vsg at=$&at_t_peak",
        "meas tran ipass_peak find ipass at=$&at_t_peak",
        "meas tran idiv_peak find idiv at=$&at_t_peak",
        "meas tran at_ipass_least min ipass from=21u to=$&return",
        'echo "ipass_least = $&at_ipass_least"',
        "meas tran at_vsg_least min vsg from=21u to=$&return",
        'echo "vsg_least = $&at_vsg_least"',
        "meas tran ipass_return find ipass at=$&return",
        "meas tran vsg_return find vsg at=$&return",
        "meas tran vout_return find v(vout) at=$&return",
        "meas tran idiv_return find idiv at=$&return",
        "meas tran at_t_low min_at v(vout) from=$&return to=$&stop",
        'echo "t_low = $&at_t_low"',
        "meas tran vsg_low find vsg at=$&at_t_low",
        "meas tran ipass_low find ipass at=$&at_t_low",
    ]


def droop_run(design, name, vdd, delay, run_folder):
    ldo = designs.read(DESIGNS[design])
    corner = replace(corners.corner(name), vdd=vdd)
    folder = Path(run_folder) / "droop" / f"{design}_{name}_{vdd:g}_{delay}"
    cells = benches.schematic_cells(ldo, folder) + [probe_file(ldo, folder)]
    _, values = benches.run(
        "droop", corner, cells, folder, DROOP_FIGURES + PROBE_FIGURES, {"vdd": vdd, "delay": delay}, probe_control(ldo)
    )
    row = {"design": design, "corner": name, "vdd": vdd, "delay": delay, **values}
    print(
        f"{design} {name} {vdd:g} V delay {delay}: droop {values['droop_mv']:.2f} mV, peak {values['vout_peak']:.4f} V, "
        f"return {values['return_mv']:.2f} mV, pass {values['ipass_return'] * 1e6:.2f} uA at the return",
        flush=True,
    )
    return row


def droop_runs(run_folder, selected):
    jobs = [
        lambda design=design, name=name, vdd=vdd, delay=delay: droop_run(design, name, vdd, delay, run_folder)
        for design in selected for name in CORNERS for vdd in SUPPLIES for delay in DELAYS
    ]
    rows = run_all(jobs)
    write_csv(Path(run_folder) / "droop.csv", rows)
    return rows


# OPERATING POINTS AT NO LOAD AND 5 MA

def operating_points(ldo, corner, folder):
    """MP and CC at 0 A, where the pass device carries the divider current, and at 5 mA, from one op run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_views(ldo, folder)
    control = [
        "op",
        *ngspice.operating_point_lines(ldo, "low"),
        *ngspice.passive_lines(ldo),
        f"alter iextra dc={HIGH:g}",
        "op",
        *ngspice.operating_point_lines(ldo, "high"),
    ]
    text = ngspice.deck(ldo, corner, f"LDO operating points at 0 A and 5 mA at {corner.name}",
                        {"Iload": "dc 0", "Iextra": "dc 0"}, control)
    log = spice.run(text, folder)
    values = spice.parse(log, ngspice.names(ldo, "low") + ngspice.names(ldo, "high") + ngspice.passive_names(ldo))
    found = ngspice.capacitors(ldo, values)
    low = ngspice.operating_point(ldo, corner, 0.0, values, "low", found)
    high = ngspice.operating_point(ldo, corner, HIGH, values, "high", found)
    return low, high


def release_points(run_folder, selected):
    rows = []
    jobs = []
    for design in selected:
        ldo = designs.read(DESIGNS[design])
        for name in CORNERS:
            for vdd in SUPPLIES:
                corner = replace(corners.corner(name), vdd=vdd)
                folder = Path(run_folder) / "points" / f"{design}_{name}_{vdd:g}"
                jobs.append(lambda ldo=ldo, corner=corner, folder=folder, design=design: (design, corner, operating_points(ldo, corner, folder)))
    for design, corner, (low, high) in run_all(jobs):
        guess = droop.estimate(low, high)
        row = {
            "design": design, "corner": corner.name, "vdd": corner.vdd,
            "vout_0a": low.nodes["VOUT"], "vout_5ma": high.nodes["VOUT"],
            "ipass_0a": low.devices["MP"].id, "vsg_0a": -low.devices["MP"].vgs, "vsg_5ma": -high.devices["MP"].vgs,
            "dvsg_mv": guess.dvsg * 1e3, "cc_pf": guess.cc * 1e12, "cgd_pf": guess.cgd * 1e12,
            "cgs_pf": guess.cgs * 1e12, "cgb_pf": guess.cgb * 1e12, "k": guess.k,
            "overshoot_mv": guess.droop * 1e3, "peak_bound": high.nodes["VOUT"] + guess.droop,
        }
        rows.append(row)
        print(
            f"{design} {corner.name} {corner.vdd:g} V: Vsg {row['vsg_5ma']:.4f} V at 5 mA and {row['vsg_0a']:.4f} V at "
            f"{row['ipass_0a'] * 1e6:.2f} uA, dVsg {row['dvsg_mv']:.1f} mV, k {row['k']:.4f}, dVsg/k {row['overshoot_mv']:.1f} mV, "
            f"peak at least {row['peak_bound']:.4f} V"
        )
    write_csv(Path(run_folder) / "points.csv", rows)
    return rows


# START-UP AT NO LOAD

def startup_run(design, name, vdd, run_folder):
    ldo = designs.read(DESIGNS[design])
    corner = replace(corners.corner(name), vdd=vdd)
    folder = Path(run_folder) / "startup" / f"{design}_{name}_{vdd:g}"
    cells = benches.schematic_cells(ldo, folder)
    _, values = benches.run("startup", corner, cells, folder, ["vout_peak", "t_settle_us"], {"vdd": vdd, "rload": "1T"})
    print(f"{design} {name} {vdd:g} V no load: peak {values['vout_peak']:.4f} V, settled {values['t_settle_us']:.2f} us", flush=True)
    return {"design": design, "corner": name, "vdd": vdd, **values}


def startup_runs(run_folder, selected):
    jobs = [
        lambda design=design, name=name, vdd=vdd: startup_run(design, name, vdd, run_folder)
        for design in selected for name in ("tt", "ss_cold", "ss_hot", "ff_hot") for vdd in SUPPLIES
    ]
    rows = run_all(jobs)
    write_csv(Path(run_folder) / "startup.csv", rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/bounds/bounds.py")
    parser.add_argument("study", choices=("sweep", "points", "droop", "startup"))
    parser.add_argument("--designs", nargs="+", default=list(DESIGNS), choices=list(DESIGNS))
    parser.add_argument("--runs", default="build/studies/bounds")
    args = parser.parse_args(argv)
    if args.study == "sweep":
        for design in args.designs:
            pass_sweeps(args.runs, design)
    elif args.study == "points":
        release_points(args.runs, args.designs)
    elif args.study == "droop":
        droop_runs(args.runs, args.designs)
    else:
        startup_runs(args.runs, args.designs)


if __name__ == "__main__":
    sys.exit(main())
