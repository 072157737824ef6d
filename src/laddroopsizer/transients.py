from dataclasses import dataclass, replace
from pathlib import Path

from . import corners, netlist, spice
from .errors import LadderError

WINDOW = (1.746, 1.854)  # V, VOUT held by B1
PEAK_LIMIT = 1.95  # V, highest characterised supply of the periphery
SETTLE_LIMIT = 50e-6  # s
DROOP_LIMIT = 0.2  # V
RAMP = 20e-6  # s per V of VIN
BIAS_DELAY = 30e-6  # s from the end of the ramp to the late bias
BIAS_EDGE = 1e-6  # s
RETURN_DELAYS = (0.1e-6, 0.3e-6, 1e-6, 2e-6, 3e-6, 10e-6)  # s from the release to the return of the load
LOAD = 5e-3  # A
EDGE = 5e-9  # s
GATE_DRIVE = 1.2  # V, source to gate of the pass device in the nodeset
MEASURE_AGREEMENT = 1e-3  # V
RUNS = ("no_load", "no_bias", "late_bias")


class TransientError(LadderError):
    pass


@dataclass(frozen=True)
class Item:
    key: str
    passed: bool
    figure: str


# WAVEFORMS

def read_waveform(path):
    """Time and VOUT from a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise TransientError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["time", "v(vout)"]:
        raise TransientError(f"{path}: expected the columns time and v(vout)")
    times, values = [], []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2:
            raise TransientError(f"{path}:{number}: {len(words)} values, expected 2")
        try:
            times.append(spice.number(words[0], f"{path}:{number}"))
            values.append(spice.number(words[1], f"{path}:{number}"))
        except spice.SpiceError as error:
            raise TransientError(str(error)) from None
    if len(times) < 2:
        raise TransientError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise TransientError(f"{path}: time does not rise")
    return times, values


def peak(times, values, start=0.0):
    after = [value for time, value in zip(times, values) if time >= start]
    if not after:
        raise TransientError(f"no point after {start:g} s")
    return max(after)


def settling_time(times, values, start, window=WINDOW):
    """Time from START until VOUT stays inside the window; None if it never does."""
    if start > times[-1]:
        raise TransientError(f"the run stops at {times[-1]:g} s, before {start:g} s")
    low, high = window
    if not low <= values[-1] <= high:
        return None
    last_outside = None
    for time, value in zip(times, values):
        if time >= start and not low <= value <= high:
            last_outside = time
    return 0.0 if last_outside is None else last_outside - start


def droop(times, values, reference, edge):
    """VOUT just before REFERENCE less the lowest VOUT from EDGE on."""
    if not reference <= edge:
        raise TransientError(f"the reference {reference:g} s comes after the edge {edge:g} s")
    before = [value for time, value in zip(times, values) if time < reference]
    after = [value for time, value in zip(times, values) if time >= edge]
    if not before or not after:
        raise TransientError(f"the run does not hold points before {reference:g} s and after {edge:g} s")
    return before[-1] - min(after)


def worst_droop(droops):
    """The largest (droop, delay) pair."""
    if not droops:
        raise TransientError("no droop was measured")
    return max(droops, key=lambda pair: pair[0])


# DECKS

def header(ldo, corner, title, root=None):
    return [
        title,
        corners.library_header(corner, root),
        *[f".include {cell}.spice" for cell in netlist.views(ldo)],
        spice.Limits().options(),
    ]


def startup_deck(ldo, corner, root=None):
    vdd = corner.vdd
    ramp_end = vdd * RAMP
    late = ramp_end + BIAS_DELAY
    stop = late + BIAS_EDGE + 2 * SETTLE_LIMIT
    # bias present from the start, never, and after the ramp
    bias_times = {"no_load": 0.0, "no_bias": 1.0, "late_bias": late}
    lines = header(ldo, corner, f"LDO start-up without load at {corner.name}", root) + [
        "",
        "* SUPPLY RAMP AND BIAS",
        ".param bias_time=0 bias_on=1",
        f"Vin vin 0 pwl(0 0 {ramp_end:g} {vdd:g})",
        f"Vref vref 0 pwl(0 0 {{bias_time}} 0 {{bias_time+{BIAS_EDGE:g}}} {{{ldo.vref:g}*bias_on}})",
        f"Ibias vin ibias pwl(0 0 {{bias_time}} 0 {{bias_time+{BIAS_EDGE:g}}} {{{ldo.ibias:g}*bias_on}})",
        f"Xdut vin vout vout vref ibias 0 {ldo.name}",
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    for name in RUNS:
        bias_time = bias_times[name]
        bias_on = 0 if name == "no_bias" else 1
        lines += [
            f"alterparam bias_time={bias_time:g}",
            f"alterparam bias_on={bias_on}",
            "reset",
            f"tran 10n {stop:g} 0 50n",
            f"wrdata {name}.txt v(vout)",
            f"meas tran {name}_top max v(vout)",
            f"print {name}_top",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), ramp_end, late


def return_deck(ldo, corner, root=None):
    """5 mA released to 0 A and returned after each delay, one transient each."""
    release = 1e-6
    gate = corner.vdd - GATE_DRIVE
    lines = header(ldo, corner, f"LDO load return after a release at {corner.name}", root) + [
        "",
        "* SUPPLIES",
        f"Vin vin 0 {corner.vdd:g}",
        f"Vref vref 0 {ldo.vref:g}",
        f"Ibias vin ibias {ldo.ibias:g}",
        f"Xdut vin vout vout vref ibias 0 {ldo.name}",
        "",
        "* LOAD",
        ".param delay=1u",
        f"Iload vout 0 pwl(0 {LOAD:g} {release:g} {LOAD:g} {release + EDGE:g} 0"
        f" {{{release + EDGE:g}+delay}} 0 {{{release + 2 * EDGE:g}+delay}} {LOAD:g})",
        "",
        "* A 5 mA ideal load has a second solution with VOUT below ground and the gate at VIN.",
        f".nodeset v(vout)={ldo.vout_target:g} v(xdut.gate)={gate:g} v(xdut.vfb)={ldo.vref:g}",
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    for index, delay in enumerate(RETURN_DELAYS):
        stop = release + delay + 10e-6
        lines += [
            f"alterparam delay={delay:g}",
            "reset",
            f"tran 1n {stop:g} 0 5n",
            f"wrdata return_{index}.txt v(vout)",
            f"meas tran return_{index}_low min v(vout) from={release + EDGE + delay:g} to={stop:g}",
            f"print return_{index}_low",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), release


# CHECKS

def peak_item(key, value):
    return Item(key, value <= PEAK_LIMIT, f"{value:.3f} V (limit {PEAK_LIMIT} V)")


def settle_item(key, settle):
    passed = settle is not None and settle <= SETTLE_LIMIT
    figure = "never settles" if settle is None else f"{settle * 1e6:.1f} us"
    return Item(key, passed, f"{figure} after the bias (limit {SETTLE_LIMIT * 1e6:g} us)")


def droop_item(key, value, delay):
    figure = f"{value * 1e3:.0f} mV when the load returns {delay * 1e6:g} us after the release (limit {DROOP_LIMIT * 1e3:g} mV)"
    return Item(key, value <= DROOP_LIMIT, figure)


def run_deck(text, folder, ldo, names):
    """Run a deck and return its folder and the named figures that ngspice measured itself."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_views(ldo, folder)
    log = spice.run(text, folder)
    return folder, spice.parse(log, names)


def check_start(value):
    """VOUT at the start of a run, which must lie in the B1 window or the operating point is the wrong one."""
    if not WINDOW[0] <= value <= WINDOW[1]:
        raise TransientError(f"VOUT starts at {value:.4f} V at 5 mA: the operating point is the wrong solution")
    return value


def agree(name, ours, theirs):
    # ngspice's own measure of the same waveform, so that a slip in the reader shows
    if abs(ours - theirs) > MEASURE_AGREEMENT:
        raise TransientError(f"{name}: {ours:.4f} V from the waveform against {theirs:.4f} V from ngspice's measure")


def at_supply(corner_name, vdd):
    """The corner with VIN moved to VDD, and the part of an item's key that names both."""
    corner = replace(corners.corner(corner_name), vdd=vdd)
    return corner, f"{corner_name}:{vdd:g}V"


def startup_items(ldo, corner_name, vdd, folder, root=None):
    corner, where = at_supply(corner_name, vdd)
    text, ramp_end, late = startup_deck(ldo, corner, root)
    folder, measured = run_deck(text, folder, ldo, [f"{name}_top" for name in RUNS])
    items = []

    key = f"own:startup:{where}"
    for name in RUNS:
        times, values = read_waveform(folder / f"{name}.txt")
        top = peak(times, values)
        agree(f"{name} peak", top, measured[f"{name}_top"])
        items.append(peak_item(f"{key}:{name}_peak", top))
    items.append(settle_item(f"{key}:late_bias_settle", settling_time(times, values, late)))
    return items


def return_items(ldo, corner_name, vdd, folder, root=None):
    corner, where = at_supply(corner_name, vdd)
    text, release = return_deck(ldo, corner, root)
    names = [f"return_{index}_low" for index in range(len(RETURN_DELAYS))]
    folder, measured = run_deck(text, folder, ldo, names)
    droops = []
    for index, delay in enumerate(RETURN_DELAYS):
        times, values = read_waveform(folder / f"return_{index}.txt")
        edge = release + EDGE + delay
        agree(f"return {index} lowest VOUT", min(value for time, value in zip(times, values) if time >= edge), measured[f"return_{index}_low"])
        # from the regulated VOUT at 5 mA, not from the overshoot after the release
        check_start(values[0])
        droops.append((droop(times, values, release, edge), delay))
    worst, delay = worst_droop(droops)
    return [droop_item(f"own:droop:{where}:return_after_release", worst, delay)]
