import argparse
import csv
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from laddroopsizer import benches, corners, designs, kits, magic, netlist, spice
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
# drain voltages: VIN less VOUT at 1.8 V, at the limits 1.95 and 1.6 V, and beyond the runs (2.18 and 1.35 V)
DRAIN = {2.4: (0.22, 0.45, 0.6, 0.8, 1.05), 3.6: (1.42, 1.65, 1.8, 2.0, 2.25)}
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
        lone, loaded = low.devices["MP"], high.devices["MP"]
        row = {
            "design": design, "corner": corner.name, "vdd": corner.vdd,
            "vout_0a": low.nodes["VOUT"], "vout_5ma": high.nodes["VOUT"],
            "ipass_0a": low.devices["MP"].id, "vsg_0a": -low.devices["MP"].vgs, "vsg_5ma": -high.devices["MP"].vgs,
            "dvsg_mv": guess.dvsg * 1e3, "cc_pf": guess.cc * 1e12, "cgd_pf": guess.cgd * 1e12,
            "cgs_pf": guess.cgs * 1e12, "cgb_pf": guess.cgb * 1e12, "k": guess.k,
            "overshoot_mv": guess.droop * 1e3, "peak_bound": high.nodes["VOUT"] + guess.droop,
            "cvrm_pf": low.passives["C_VRM"] * 1e12,
            **{f"{name}_0a_pf": getattr(lone, name) * 1e12 for name in ("cgs", "cgd", "cgb", "cdb")},
            **{f"{name}_5ma_pf": getattr(loaded, name) * 1e12 for name in ("cgs", "cgd", "cgb", "cdb")},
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
    # meas prints the peak with its time, which the reader does not take, so it is echoed alone
    _, found = benches.run("startup", corner, cells, folder, ["peak", "t_settle_us"], {"vdd": vdd, "rload": "1T"},
                           ['echo "peak = $&vout_peak"'])
    values = {"vout_peak": found["peak"], "t_settle_us": found["t_settle_us"]}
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


# CHARGE BOUNDS
# The OTA moves GATE by at most its tail current over the gate's capacitance, and CC moves it by k times
# VOUT. What is left of the pass device's swing must come out of the output capacitance before VOUT
# passes the limit, and that charge is the integral of the pass current's excess over the swing.

EDGE_CHARGE = {"release": 5e-3 * 2.5e-9, "return": 5e-3 * 2.5e-9, "step": 4.5e-3 * 2.5e-9}  # C, the 5 ns edges
LOADED = 5e-3  # A
STEP_FROM = 0.5e-3  # A, B4
PEAK_ROOM = 0.15  # V, R1's 1.95 V above 1.8 V
DROOP_ROOM = 0.2  # V, B4 and R2
BUDGET = 49e-6  # A, B2 less IBIAS, shared by the divider and the tail
AREA = 220000.0  # um2, B6
UNIT_AREA = 900.0  # um2 of capm in one unit
# the whole of B6 as capm, with no spacing and nothing else drawn, is more than any layout can hold
FULL_UNITS = AREA / UNIT_AREA
WIDTHS = range(1, 17)  # pass width in 1000 um instances of 20 fingers
CC_UNITS = range(0, 41)
SEARCH = {"instances": (2, 8), "cc": (4, 40)}  # the optimiser's ranges
DIVIDER = numpy.arange(1e-6, 48.5e-6, 1e-6)  # A


@dataclass(frozen=True)
class Curve:
    """One pass instance (1000/0.5 um, 20 fingers) at one drain voltage, with its current integrated over Vsg."""
    vsg: numpy.ndarray
    current: numpy.ndarray
    integral: numpy.ndarray  # A V, from the first point

    @classmethod
    def of(cls, vsg, current):
        vsg, current = numpy.asarray(vsg), numpy.asarray(current)
        if numpy.any(numpy.diff(current) <= 0):
            raise spice.SpiceError("the sweep's current does not rise with Vsg")
        integral = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(vsg) * (current[1:] + current[:-1]) / 2)])
        return cls(vsg, current, integral)

    def vsg_at(self, current, scale=1.0):
        wanted = numpy.asarray(current) / scale
        if numpy.any(wanted < self.current[0]) or numpy.any(wanted > self.current[-1]):
            raise spice.SpiceError(f"{numpy.max(wanted):g} A or {numpy.min(wanted):g} A per instance is outside the sweep")
        return numpy.interp(numpy.log(numpy.asarray(current) / scale), numpy.log(self.current), self.vsg)

    def area(self, low, high, scale=1.0):
        """The integral of SCALE instances' current from LOW to HIGH Vsg."""
        # the current is exponential in Vsg between sweep points 1 mV apart, so linear interpolation is close
        return scale * (numpy.interp(high, self.vsg, self.integral) - numpy.interp(low, self.vsg, self.integral))

    def excess(self, low, high, level, scale=1.0):
        """Integral of (current - LEVEL) where positive, from LOW to HIGH Vsg."""
        start = numpy.maximum(low, self.vsg_at(level, scale))
        span = numpy.maximum(high - start, 0.0)
        return numpy.where(span > 0, self.area(start, start + span, scale) - level * span, 0.0)

    def shortfall(self, low, high, level, scale=1.0):
        """Integral of (LEVEL - current) where positive, from LOW to HIGH Vsg."""
        stop = numpy.minimum(high, self.vsg_at(level, scale))
        span = numpy.maximum(stop - low, 0.0)
        return numpy.where(span > 0, level * span - self.area(low, low + span, scale), 0.0)


@dataclass(frozen=True)
class Network:
    """GATE and VOUT as a capacitive network, each figure taken where it weakens the bound."""
    gate: float  # F, the least total on GATE
    coupling: float  # the largest k
    output: float  # F, the largest on VOUT for a VOUT step with GATE following at k


def network(cc, cvrm, points):
    """From the pass device's capacitances at each operating point (cgs, cgd, cgb, cdb in F)."""
    gates, couplings, outputs = [], [], []
    for cgs, cgd, cgb, cdb in points:
        gate = cc + cgd + cgs + cgb
        coupling = (cc + cgd) / gate
        gates.append(gate)
        couplings.append(coupling)
        outputs.append(cvrm + cdb + (1 - coupling) * (cc + cgd))
    return Network(min(gates), max(couplings), max(outputs))


def needed_tail(net, area, room, edge):
    """The least OTA current that moves GATE far enough before VOUT uses ROOM, for a charge AREA (A V)."""
    return numpy.where(area > 0, net.gate * area / numpy.maximum(room * net.output + edge, 1e-30), 0.0)


def release_bound(curve, scale, vsg_loaded, divider, vout, tail, net, step=1e-4):
    """The least rise of VOUT after the release that a tail of TAIL allows."""
    for rise in numpy.arange(step, 1.0, step):
        level = divider * (vout + rise) / vout
        area = curve.excess(curve.vsg_at(level, scale), vsg_loaded - net.coupling * rise, level, scale)
        if area <= 0 or (tail > 0 and tail >= needed_tail(net, area, rise, EDGE_CHARGE["release"])):
            return rise
    raise spice.SpiceError("no rise up to 1 V meets the charge bound")


def step_bound(curve, scale, vsg_start, tail, net, edge, step=1e-4):
    """The least droop after a step to 5 mA from a pass gate at VSG_START."""
    top = curve.vsg_at(LOADED, scale)
    for droop in numpy.arange(step, 1.5, step):
        area = curve.shortfall(vsg_start + net.coupling * droop, top, LOADED, scale)
        if area <= 0 or (tail > 0 and tail >= needed_tail(net, area, droop, edge)):
            return droop
    raise spice.SpiceError("no droop up to 1.5 V meets the charge bound")


def curves(run_folder, name, vdd):
    ldo = designs.read(DESIGNS["start"])
    found = {}
    for vds in DRAIN[vdd]:
        folder = Path(run_folder) / "reach" / f"sweep_{name}_{vdd:g}_{vds:g}"
        vsg, current = sweep(replace(ldo, pass_device=replace(ldo.pass_device, mult=1)), name, vdd, vds, folder)
        found[vds] = Curve.of(vsg, current)
    return found


def drain_at(vdd, vout, lower):
    """The swept drain voltage nearest VIN - VOUT on the side that weakens the bound."""
    target = vdd - vout
    choices = [vds for vds in DRAIN[vdd] if (vds <= target + 1e-9 if lower else vds >= target - 1e-9)]
    if not choices:
        raise spice.SpiceError(f"no swept drain voltage {'below' if lower else 'above'} {target:.3f} V at {vdd:g} V")
    return max(choices) if lower else min(choices)


def design_bounds(run_folder, measured):
    """The three bounds of each design at each point, beside the droop bench's figures."""
    rows = []
    for design in DESIGNS:
        ldo = designs.read(DESIGNS[design])
        if (ldo.pass_device.w, ldo.pass_device.nf, ldo.pass_device.l) != (1000, 20, 0.5):
            raise spice.SpiceError(f"{design}: the sweep is of a 1000/0.5 um instance of 20 fingers")
        for name in CORNERS:
            for vdd in SUPPLIES:
                corner = replace(corners.corner(name), vdd=vdd)
                low, high = operating_points(ldo, corner, Path(run_folder) / "reach" / f"points_{design}_{name}_{vdd:g}")
                found = curves(run_folder, name, vdd)
                parts = [tuple(getattr(point.devices["MP"], key) for key in ("cgs", "cgd", "cgb", "cdb")) for point in (low, high)]
                net = network(low.passives["CC"], low.passives["C_VRM"], parts)
                runs = {row["delay"]: row for row in measured if (row["design"], row["corner"], float(row["vdd"])) == (design, name, vdd)}
                if set(runs) != set(DELAYS):
                    raise spice.SpiceError(f"{design} {name} {vdd:g} V: the droop runs are not all in droop.csv")
                late = runs["10u"]
                scale = ldo.pass_device.mult
                tail = ldo.tail_current
                middle = found[drain_at(vdd, 1.8, lower=True)]
                divider = low.devices["MP"].id

                # RELEASE
                peak = float(late["vout_peak"])
                lone = found[drain_at(vdd, peak, lower=True)]
                vsg_loaded = float(middle.vsg_at(LOADED + divider, scale))
                rise = release_bound(lone, scale, vsg_loaded, divider, high.nodes["VOUT"], tail, net)
                rise_alone = release_bound(lone, scale, vsg_loaded, divider, high.nodes["VOUT"], 0.0, net)

                # RETURN AFTER 10 US
                lowest = high.nodes["VOUT"] - float(late["return_mv"]) * 1e-3
                heavy = found[drain_at(vdd, lowest, lower=False)]
                vsg_return = float(middle.vsg_at(float(late["ipass_return"]), scale))
                offset = high.nodes["VOUT"] - float(late["vout_return"])
                back = step_bound(heavy, scale, vsg_return, tail, net, EDGE_CHARGE["return"])

                # B4 STEP
                stepped = found[drain_at(vdd, 1.8 - float(late["droop_mv"]) * 1e-3, lower=False)]
                vsg_step = float(middle.vsg_at(STEP_FROM + divider, scale))
                drop = step_bound(stepped, scale, vsg_step, tail, net, EDGE_CHARGE["step"])

                # TAIL THAT R1 AND R2 ASK FOR
                level = divider * (1.8 + PEAK_ROOM) / 1.8
                area = lone.excess(lone.vsg_at(level, scale), vsg_loaded - net.coupling * PEAK_ROOM, level, scale)
                release_tail = float(needed_tail(net, area, PEAK_ROOM, EDGE_CHARGE["release"]))
                area = heavy.shortfall(middle.vsg_at(divider, scale) + net.coupling * DROOP_ROOM, heavy.vsg_at(LOADED, scale),
                                       LOADED, scale)
                return_tail = float(needed_tail(net, area, DROOP_ROOM, EDGE_CHARGE["return"]))

                row = {
                    "design": design, "corner": name, "vdd": vdd, "tail_ua": tail * 1e6,
                    "gate_pf": net.gate * 1e12, "k": net.coupling, "output_pf": net.output * 1e12,
                    "peak_bound": high.nodes["VOUT"] + rise, "peak_bound_no_ota": high.nodes["VOUT"] + rise_alone,
                    "vout_peak": peak,
                    "return_bound_mv": (offset + back) * 1e3, "return_mv": float(late["return_mv"]),
                    "step_bound_mv": drop * 1e3, "droop_mv": float(late["droop_mv"]),
                    "r1_tail_ua": release_tail * 1e6, "r2_tail_ua": return_tail * 1e6,
                }
                rows.append(row)
                print(
                    f"{design} {name} {vdd:g} V, tail {tail * 1e6:g} uA, Cg {net.gate * 1e12:.2f} pF, k {net.coupling:.4f}, "
                    f"Cout {net.output * 1e12:.1f} pF: peak at least {row['peak_bound']:.4f} V "
                    f"({row['peak_bound_no_ota']:.4f} V without the OTA) against {peak:.4f} V; "
                    f"R2 at 10 us at least {row['return_bound_mv']:.1f} mV against {row['return_mv']:.1f} mV; "
                    f"B4 at least {row['step_bound_mv']:.1f} mV against {row['droop_mv']:.1f} mV; "
                    f"R1 would need {release_tail * 1e6:.0f} uA on GATE and R2 {return_tail * 1e6:.0f} uA",
                    flush=True,
                )
    write_csv(Path(run_folder) / "design_bounds.csv", rows)
    return rows


def reach(run_folder):
    """The tail current that R1 and R2 ask for over the search's pass widths and CC, with the most C_VRM B6 allows,
    against what B2 leaves the tail beside the divider."""
    measured = list(csv.DictReader((Path(run_folder) / "droop.csv").open()))
    design_bounds(run_folder, measured)

    ldo = designs.read(DESIGNS["start"])
    rows = []
    for name in CORNERS:
        for vdd in SUPPLIES:
            corner = replace(corners.corner(name), vdd=vdd)
            low, high = operating_points(ldo, corner, Path(run_folder) / "reach" / f"points_start_{name}_{vdd:g}")
            found = curves(run_folder, name, vdd)
            unit = low.passives["CC"] / ldo.cc.units
            per_instance = [
                tuple(getattr(point.devices["MP"], key) / ldo.pass_device.mult for key in ("cgs", "cgd", "cgb", "cdb"))
                for point in (low, high)
            ]
            middle = found[drain_at(vdd, 1.8, lower=True)]
            lone = found[drain_at(vdd, 1.8 + PEAK_ROOM, lower=True)]
            heavy = found[drain_at(vdd, 1.8 - DROOP_ROOM, lower=False)]
            tails = BUDGET - DIVIDER
            best = {}
            for scale in WIDTHS:
                for units in CC_UNITS:
                    parts = [tuple(value * scale for value in part) for part in per_instance]
                    net = network(units * unit, (FULL_UNITS - units) * unit, parts)
                    inside = (SEARCH["instances"][0] <= scale <= SEARCH["instances"][1]
                              and SEARCH["cc"][0] <= units <= SEARCH["cc"][1])

                    # R1, VOUT held to 1.95 V
                    level = DIVIDER * (1.8 + PEAK_ROOM) / 1.8
                    vsg_loaded = middle.vsg_at(LOADED + DIVIDER, scale)
                    area = lone.excess(lone.vsg_at(level, scale), vsg_loaded - net.coupling * PEAK_ROOM, level, scale)
                    release = needed_tail(net, area, PEAK_ROOM, EDGE_CHARGE["release"]) / tails

                    # R2, a return from the divider current held to 200 mV
                    vsg_return = middle.vsg_at(DIVIDER, scale)
                    area = heavy.shortfall(vsg_return + net.coupling * DROOP_ROOM, heavy.vsg_at(LOADED, scale), LOADED, scale)
                    back = needed_tail(net, area, DROOP_ROOM, EDGE_CHARGE["return"]) / tails

                    # the least ratio for each CC, over the search's pass widths and over all of them
                    scopes = ("search", "wider") if SEARCH["instances"][0] <= scale <= SEARCH["instances"][1] else ("wider",)
                    for row_name, ratio in (("R1", release), ("R2", back)):
                        index = int(numpy.argmin(ratio))
                        for scope in scopes:
                            if ratio[index] < best.get((row_name, scope, units), (math.inf,))[0]:
                                best[(row_name, scope, units)] = (ratio[index], scale, DIVIDER[index])
            for (row_name, scope, units), (ratio, scale, divider) in sorted(best.items()):
                rows.append({
                    "row": row_name, "scope": scope, "corner": name, "vdd": vdd, "cc_units": units, "least_ratio": ratio,
                    "pass_instances": scale, "divider_ua": divider * 1e6, "tail_ua": (BUDGET - divider) * 1e6,
                })
            for row_name in ("R1", "R2"):
                for scope in ("search", "wider"):
                    ratios = {units: best[(row_name, scope, units)][0] for units in CC_UNITS}
                    inside = {units: ratio for units, ratio in ratios.items() if units >= SEARCH["cc"][0]}
                    least = min(inside, key=inside.get)
                    reachable = [units for units, ratio in ratios.items() if ratio < 1]
                    print(
                        f"{row_name} at {name} {vdd:g} V, {scope} pass widths: at CC {SEARCH['cc'][0]} to {SEARCH['cc'][1]} units "
                        f"the tail must be at least {inside[least]:.2f} times what B2 leaves it (CC {least}); "
                        f"the bound leaves CC {', '.join(map(str, reachable)) if reachable else 'no value'} open "
                        f"(ratio {', '.join(f'{ratios[units]:.2f}' for units in (0, 1, 2, 3, 4, 8, 16, 40))} at CC 0, 1, 2, 3, 4, 8, 16, 40)",
                        flush=True,
                    )
    write_csv(Path(run_folder) / "reach.csv", rows)
    return rows


# PULL-DOWN DEVICE

def pull_down(run_folder):
    """Drain current per um of a 0.5 um nfet_g5v0d10v5 at a few gate voltages, as a fast path or clamp would drive it."""
    for name in CORNERS:
        corner = corners.corner(name)
        for vds in (1.4, 1.95):
            folder = Path(run_folder) / "pull_down" / f"{name}_{vds:g}"
            benches.run("nfet_drive", corner, [], folder, [], {"vds": vds, "width": 10}, benches=HERE)
            gate, current = read_sweep(folder / "sweep.txt")
            nearest = [min(range(len(gate)), key=lambda index: abs(gate[index] - value)) for value in (1.2, 1.8, 2.4)]
            words = [f"{abs(current[index]) / 10 * 1e6:.1f} uA/um at {gate[index]:g} V" for index in nearest]
            print(f"{name} vds {vds:g} V: " + ", ".join(words))


# ONE MIM UNIT ALONE

MIM_CONFIG = "studies/bounds/mim_unit.toml"
MIM_GDS = Path("build/studies/mim_unit/mim_unit.gds")
MIM_NETLIST = Path("build/extracted/mim_unit.spice")  # where signoff extract writes it


def mim_unit():
    """Magic's capacitance between the plates of one unit, beside the MIM device it extracts."""
    import gdstk

    from laddroopsizer.layout import save
    from laddroopsizer.layout.mim import draw_mim
    from laddroopsizer.layout.shapes import label, rect

    kit = kits.load("sky130")
    top = gdstk.Cell("mim_unit")
    unit = draw_mim(kit, 30, 30, "mim_unit_body")
    capm, plate = unit.place(top, 0.0, 0.0)
    for text, layer, box in (("TOP", "met4", capm), ("BOT", "met3", (plate[0], plate[1], plate[0] + 2, plate[1] + 2))):
        rect(top, kit, f"{layer}_pin", *box)
        label(top, kit, f"{layer}_label", text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    MIM_GDS.parent.mkdir(parents=True, exist_ok=True)
    save(top, MIM_GDS)
    MIM_NETLIST.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", MIM_CONFIG, "mim_unit"], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"signoff extract exited with {result.returncode}")
    print(MIM_NETLIST.read_text())
    plates = [value for first, second, value in magic.capacitors(MIM_NETLIST) if {first.lower(), second.lower()} == {"top", "bot"}]
    print(f"TOP to BOT outside the MIM device: {sum(plates) * 1e15:.2f} fF in {len(plates)} elements")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/bounds/bounds.py")
    parser.add_argument("study", choices=("sweep", "points", "droop", "startup", "reach", "mim", "pull_down"))
    parser.add_argument("--designs", nargs="+", default=list(DESIGNS), choices=list(DESIGNS))
    parser.add_argument("--runs", default="build/studies/bounds")
    args = parser.parse_args(argv)
    if args.study == "sweep":
        for design in args.designs:
            pass_sweeps(args.runs, design)
    elif args.study == "points":
        release_points(args.runs, args.designs)
    elif args.study == "reach":
        reach(args.runs)
    elif args.study == "pull_down":
        pull_down(args.runs)
    elif args.study == "mim":
        mim_unit()
    elif args.study == "droop":
        droop_runs(args.runs, args.designs)
    else:
        startup_runs(args.runs, args.designs)


if __name__ == "__main__":
    sys.exit(main())
