import math
from dataclasses import dataclass, replace
from pathlib import Path

from .. import corners, netlist, spice
from ..spice import SpiceError
from . import wiring
from .operating import DevicePoint, OperatingPoint

VOUT_WINDOW = (1.6, 2.0)  # V, anything else is the wrong solution of the operating point
GATE_DRIVE = 1.2  # V, source to gate of the pass device in the nodeset
SWEEP = (1.0, 1e9, 40)  # Hz from, Hz to, points per decade
MOSFET_PARAMETERS = (
    "id", "vgs", "vds", "gm", "gds", "gmbs",
    "cgs", "cgd", "cgb", "csb", "cdb",
    "cgso", "cgdo", "cgbo", "capbs", "capbd",
)
NODES = {
    "VIN": "vin",
    "VOUT": "vout",
    "GATE": "xdut.gate",
    "VFB": "xdut.vfb",
    "D1": "xdut.xota.d1",
    "TAIL": "xdut.xota.tail",
}
NETS = {**NODES, "VREF": "vref", "IBIAS": "ibias", "VSS": "0", "TRACK": "xdut.xota.track"}
EXTRACTED_NODES = {**NODES, **{label: f"xdut.{wiring.NETS[label][0]}" for label in ("GATE", "VFB", "D1", "TAIL")}}

# drain, gate, source and body, as netlist.pass_cell and netlist.ota_cell connect them
TERMINALS = {
    "MP": ("VOUT", "GATE", "VIN", "VIN"),
    "M1": ("D1", "VFB", "TAIL", "VSS"),
    "M2": ("GATE", "VREF", "TAIL", "VSS"),
    "M3": ("D1", "D1", "VIN", "VIN"),
    "M4": ("GATE", "D1", "VIN", "VIN"),
    "MT": ("TAIL", "IBIAS", "VSS", "VSS"),
    "MB": ("IBIAS", "IBIAS", "VSS", "VSS"),
    "MS": ("TRACK", "GATE", "VIN", "VIN"),
    "MSD": ("TRACK", "TRACK", "VSS", "VSS"),
    "MSM": ("TAIL", "TRACK", "VSS", "VSS"),
}

# PROBES
PROBE_STEP = 0.01  # V, central difference of the substrate current
PROBES = {  # terminal moved (0 drain, 1 gate) and the sign of the step
    "centre": (0, 0),
    "drain_up": (0, 1),
    "drain_down": (0, -1),
    "gate_up": (1, 1),
    "gate_down": (1, -1),
}
PROBE_PARAMETERS = ("id", "isub")
PROBE_MATCH = 1e-4  # relative, the centre copy's drain current against the device's


@dataclass(frozen=True)
class Sweep:
    frequencies: list  # Hz
    z11: list  # complex ohm, for a current injected into VOUT
    h_vref: list  # complex, peak to peak (twice VOUT over VREF)
    h_vdd: list | None = None  # complex, peak to peak (twice VOUT over VIN), when swept


# INSTANCES

def numbered(name, count):
    return [f"{name}_{index + 1}" for index in range(count)] if count > 1 else [name]


def mosfets(ldo):
    """Schematic devices with the cell instance that holds them."""
    ota = ldo.ota
    found = {
        "MP": ("xpass", ldo.pass_device),
        "M1": ("xota", ota.input_pair),
        "M2": ("xota", ota.input_pair),
        "M3": ("xota", ota.mirror),
        "M4": ("xota", ota.mirror),
        "MT": ("xota", ota.tail),
        "MB": ("xota", ota.bias),
    }
    if ota.tracking is not None:
        found.update(MS=("xota", ota.tracking.sense), MSD=("xota", ota.tracking.diode),
                     MSM=("xota", ota.tracking.mirror))
    return found


def mosfet_paths(ldo):
    """The BSIM4 instance inside each kit subcircuit, by schematic device."""
    paths = {}
    for label, (cell, device) in mosfets(ldo).items():
        model = device.model.lower()
        paths[label] = [f"m.xdut.{cell}.x{name}.m{model}" for name in numbered(label.lower(), device.mult)]
    return paths


def capacitor_paths(name, cap):
    return [f"c.xdut.xdecap.x{name}_{index + 1}.c1" for index in range(cap.units)]


def probe_path(ldo, label, probe):
    device = mosfets(ldo)[label][1]
    return f"m.xprobe_{label.lower()}_{probe}.m{device.model.lower()}"


# DECK

def vector(tag, *words):
    return "_".join((tag, *words)).lower()


def operating_point_lines(ldo, tag):
    """Control lines that print one operating point under names starting with TAG."""
    lines = []
    for label, paths in mosfet_paths(ldo).items():
        for index, path in enumerate(paths, 1):
            for parameter in MOSFET_PARAMETERS:
                name = vector(tag, label, str(index), parameter)
                lines += [f"let {name} = @{path}[{parameter}]", f"print {name}"]
    for label, node in NODES.items():
        name = vector(tag, "v", label)
        lines += [f"let {name} = v({node})", f"print {name}"]

    # divider current, from the first unit of RF1 (the MIM caps pass no DC)
    name = vector(tag, "i", "divider")
    lines += [f"let {name} = @r.xdut.xdivider.xrf1_1.rend1[i]", f"print {name}"]
    return lines


def net_voltage(net):
    return "0" if NETS[net] == "0" else f"v({NETS[net]})"


def probe_lines(ldo):
    """Lone copies of every schematic device for its substrate current and that current's derivatives.

    B sources set each copy's terminals to the voltages of the device's own nets,
    with the drain or the gate moved by PROBE_STEP, so the copies draw nothing from
    the bench and follow its operating point. ngspice's BSIM4 gives isub but not
    its derivatives, which are missing from gm and gds.
    """
    lines = ["* PROBES", "* Copies of each device on B sources at its own voltages, so they draw nothing from the bench."]
    used = sorted({net for label in mosfets(ldo) for net in TERMINALS[label] if NETS[net] != "0"})
    lines += [f"Bprobe_{net.lower()} probe_{net.lower()} 0 v={net_voltage(net)}" for net in used]
    for label, (cell, device) in mosfets(ldo).items():
        single = replace(device, mult=1)
        for probe, (moved, sign) in PROBES.items():
            nodes = ["0" if NETS[net] == "0" else f"probe_{net.lower()}" for net in TERMINALS[label]]
            if sign:
                node = f"probe_{label.lower()}_{probe}"
                lines.append(f"B{node} {node} 0 v={net_voltage(TERMINALS[label][moved])}{sign * PROBE_STEP:+g}")
                nodes[moved] = node
            lines += netlist.mosfet_lines(f"probe_{label.lower()}_{probe}", single, *nodes)
    return lines


def probe_print_lines(ldo, tag):
    lines = []
    for label in mosfets(ldo):
        for probe in PROBES:
            for parameter in PROBE_PARAMETERS:
                name = vector(tag, label, probe, parameter)
                lines += [f"let {name} = @{probe_path(ldo, label, probe)}[{parameter}]", f"print {name}"]
    return lines


def mim_arrays(ldo):
    """(label, MimCap) of the block's MIM arrays, as decap_cell names their units."""
    arrays = [("cc", ldo.cc), ("cvrm", ldo.c_vrm), ("cff", ldo.cff)]
    return [(label, cap) for label, cap in arrays if cap is not None]


def passive_lines(ldo):
    lines = []
    for label, cap in mim_arrays(ldo):
        for index, path in enumerate(capacitor_paths(label, cap), 1):
            name = f"c_{label}_{index}"
            lines += [f"let {name} = @{path}[capacitance]", f"print {name}"]
    return lines


def deck(ldo, corner, title, loads, control, root=None, probes=(), extracted=None):
    """A bench around the generated schematic at one corner.

    LOADS maps each load source, drawn from VOUT, to its value (a DC current and
    an optional transient function). PROBES are further element lines. EXTRACTED is
    the path of a flat netlist of the block to take instead of the schematic. VSENSE
    then reaches VOUT through Vsense, whose current is the divider's.
    """
    vdd = corner.vdd
    if extracted is None:
        cells = [f".include {cell}.spice" for cell in netlist.views(ldo)]
        block = [f"Xdut vin vout vout vref ibias 0 {ldo.name}"]
    else:
        cells = [f'.include "{Path(extracted).resolve()}"']
        block = ["Vsense vout vsense 0", f"Xdut vin vout vsense vref ibias 0 {ldo.name}"]
    lines = [
        title,
        corners.library_header(corner, root),
        *cells,
        spice.Limits().options(),
        "",
        "* SUPPLIES",
        f"Vin vin 0 {vdd:g}",
        f"Vref vref 0 dc {ldo.vref:g} ac 0",
        f"Ibias vin ibias {ldo.ibias:g}",
        *block,
        "",
        "* LOAD",
        *[f"{name} vout 0 {text}" for name, text in loads.items()],
        "Iinj 0 vout dc 0 ac 0",
        "",
        "* A 5 mA ideal load has a second solution with VOUT below ground and the gate at VIN.",
        "* The gate is set 1.2 V below VIN because 1 V fails to converge at ss_cold.",
        f".nodeset v(vout)={ldo.vout_target:g} v(xdut.gate)={vdd - GATE_DRIVE:g} v(xdut.vfb)={ldo.vref:g}",
        "",
        *([*probes, ""] if probes else []),
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# READING

def sum_of(values, tag, label, count, parameter):
    return sum(values[vector(tag, label, str(index), parameter)] for index in range(1, count + 1))


def device_point(values, tag, label, count, polarity, substrate=None):
    """One schematic device from its BSIM4 instances.

    ngspice's BSIM4 gives cXY = dQX/dVY of the intrinsic charges, so a
    capacitance between two terminals is -cXY. Overlap (cgso, cgdo, cgbo) and
    junction (capbs, capbd) capacitances come separately and are added. vgs and
    vds are normalised to an NMOS, so a PMOS's terminal values are their negatives.

    SUBSTRATE is (isub, dIsub/dVgs, dIsub/dVds) of one instance from the probes.
    Where the body is on the source, the substrate current flows beside the
    channel's, so its derivatives are added to gm and gds.
    """
    def total(parameter):
        return sum_of(values, tag, label, count, parameter)

    def first(parameter):
        return values[vector(tag, label, "1", parameter)]

    sign = -1.0 if polarity == "p" else 1.0
    gm, gds = total("gm"), total("gds")
    isub = gm_isub = gds_isub = None
    if substrate is not None:
        isub, gm_isub, gds_isub = (count * value for value in substrate)
        drain, gate, source, body = TERMINALS[label]
        if body == source:
            gm, gds = gm + gm_isub, gds + gds_isub
    return DevicePoint(
        id=abs(total("id")),
        vgs=sign * first("vgs"),
        vds=sign * first("vds"),
        gm=gm,
        gds=gds,
        gmb=total("gmbs"),
        cgs=total("cgso") - total("cgs"),  # overlap + intrinsic, gate to source
        cgd=total("cgdo") - total("cgd"),  # overlap + intrinsic, gate to drain
        cgb=total("cgbo") - total("cgb"),  # overlap + intrinsic, gate to body
        csb=total("capbs") - total("csb"),  # junction + intrinsic, source to body
        cdb=total("capbd") - total("cdb"),  # junction + intrinsic, drain to body
        isub=isub,
        gm_isub=gm_isub,
        gds_isub=gds_isub,
    )


def substrate(values, tag, label, polarity):
    """isub of one instance and its central differences against vgs and vds from the probes.

    The centre copy must carry the device's own drain current, or the probes sit on other nets.
    """
    def probed(probe, parameter):
        return values[vector(tag, label, probe, parameter)]

    device_current = values[vector(tag, label, "1", "id")]
    copy_current = probed("centre", "id")
    if not math.isclose(copy_current, device_current, rel_tol=PROBE_MATCH):
        raise SpiceError(
            f"the probe of {label} carries {copy_current:.6g} A against the device's {device_current:.6g} A, "
            "so it is not on the device's nets"
        )
    sign = -1.0 if polarity == "p" else 1.0

    def slope(terminal):
        rise = probed(f"{terminal}_up", "isub") - probed(f"{terminal}_down", "isub")
        return sign * rise / (2 * PROBE_STEP) + 0.0  # no -0 where isub is zero

    return probed("centre", "isub"), slope("gate"), slope("drain")


def names(ldo, tag):
    wanted = []
    for label, paths in mosfet_paths(ldo).items():
        for index in range(1, len(paths) + 1):
            wanted += [vector(tag, label, str(index), parameter) for parameter in MOSFET_PARAMETERS]
    wanted += [vector(tag, "v", label) for label in NODES]
    wanted.append(vector(tag, "i", "divider"))
    return wanted


def probe_names(ldo, tag):
    return [vector(tag, label, probe, parameter) for label in mosfets(ldo) for probe in PROBES for parameter in PROBE_PARAMETERS]


def passive_names(ldo):
    return [f"c_{label}_{index}" for label, cap in mim_arrays(ldo) for index in range(1, cap.units + 1)]


def regulating(corner, load, vout, where="schematic"):
    low, high = VOUT_WINDOW
    if not low <= vout <= high:
        raise SpiceError(
            f"{corner.name} at {load * 1e3:g} mA on the {where}: VOUT = {vout:.4g} V is outside {low} to {high} V, "
            "the operating point is on a wrong solution"
        )


def divider(corner, nodes, current):
    if not current > 0:
        raise SpiceError(f"{corner.name}: divider current {current:g} A is not positive")
    return {"RF1": (nodes["VOUT"] - nodes["VFB"]) / current, "RF2": nodes["VFB"] / current, "RZ": 0.0}


def operating_point(ldo, corner, load, values, tag, capacitors, probed=False):
    """An OperatingPoint from the printed values, after checking that VOUT regulates.

    PROBED reads the substrate current of every device from the probes of the same op.
    """
    nodes = {label: values[vector(tag, "v", label)] for label in NODES}
    regulating(corner, load, nodes["VOUT"])
    passives = divider(corner, nodes, values[vector(tag, "i", "divider")])

    devices = {}
    for label, (cell, device) in mosfets(ldo).items():
        found = substrate(values, tag, label, device.polarity) if probed else None
        devices[label] = device_point(values, tag, label, device.mult, device.polarity, found)
    return OperatingPoint(corner=corner.name, load=load, devices=devices, nodes=nodes, passives={**passives, **capacitors})


def capacitors(ldo, values):
    """CC, and C_VRM and CFF on a block with them, in F."""
    parts = {"cc": "CC", "cvrm": "C_VRM", "cff": "CFF"}
    return {
        parts[label]: sum(values[f"c_{label}_{index}"] for index in range(1, cap.units + 1))
        for label, cap in mim_arrays(ldo)
    }


def sweep_control(name):
    start, stop, per_decade = SWEEP
    return [f"ac dec {per_decade} {start:g} {stop:g}", f"wrdata {name}.txt v(vout)"]


def read_sweep(folder, supply=False):
    start, stop, per_decade = SWEEP
    rows = spice.sweep_points(start, stop, per_decade)
    columns = ("frequency", "v(vout)", "v(vout)")
    sweeps = {}
    for name in ("z11", "h_vref", "h_vdd") if supply else ("z11", "h_vref"):
        frequency, real, imaginary = spice.read_table(Path(folder) / f"{name}.txt", columns, rows)
        sweeps[name] = (frequency, [complex(re, im) for re, im in zip(real, imaginary)])
    frequencies = sweeps["z11"][0]
    for name, (frequency, _) in sweeps.items():
        if any(not math.isclose(a, b, rel_tol=1e-9) for a, b in zip(frequencies, frequency)):
            raise SpiceError(f"{folder}: the {name} sweep has other frequencies than the Z11 sweep")
    return Sweep(
        frequencies=frequencies,
        z11=sweeps["z11"][1],
        h_vref=[2 * value for value in sweeps["h_vref"][1]],
        h_vdd=[2 * value for value in sweeps["h_vdd"][1]] if supply else None,
    )


# RUNS

def check_design(ldo, decap=True):
    """A block that the model reads, with its C_VRM unless not DECAP."""
    if decap and (ldo.divider is None or ldo.cc is None or ldo.c_vrm is None):
        raise SpiceError("the comparison needs a block with its divider, CC and decap")
    if ldo.divider is None or ldo.cc is None:
        raise SpiceError("the model needs a block with its divider and CC")
    if ldo.rz is not None:
        raise SpiceError("the comparison does not read RZ from the schematic yet")


def small_signal(ldo, corner, load, folder, root=None, supply=False):
    """The operating point and the AC sweeps of one corner, from one ngspice run.

    SUPPLY adds a sweep from VIN for H_VDD.
    """
    check_design(ldo)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_views(ldo, folder)
    control = [
        "op",
        *operating_point_lines(ldo, "op"),
        *probe_print_lines(ldo, "op"),
        *passive_lines(ldo),
        "set wr_singlescale",
        "set wr_vecnames",
        "alter iinj acmag=1",
        *sweep_control("z11"),
        "alter iinj acmag=0",
        "alter vref acmag=1",
        *sweep_control("h_vref"),
    ]
    if supply:
        control += ["alter vref acmag=0", "alter vin acmag=1", *sweep_control("h_vdd")]
    text = deck(
        ldo, corner, f"LDO small-signal comparison at {corner.name}", {"Iload": f"dc {load:g}"}, control, root,
        probe_lines(ldo),
    )
    log = spice.run(text, folder)
    values = spice.parse(log, names(ldo, "op") + probe_names(ldo, "op") + passive_names(ldo))
    point = operating_point(ldo, corner, load, values, "op", capacitors(ldo, values), probed=True)
    return point, read_sweep(folder, supply)


def operating_points(ldo, corner, loads, folder, root=None):
    """The schematic's operating point at each of LOADS, with the probes' substrate currents and the VIN current,
    from one ngspice run.

    The run holds no sweep, only one op per load, so it takes a fraction of small_signal's time.
    A block without C_VRM is taken as it is.
    """
    check_design(ldo, decap=False)
    if not loads:
        raise SpiceError("no load to take an operating point at")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_views(ldo, folder)

    # the first load in Iload, the others through Iextra
    control = []
    wanted = passive_names(ldo)
    for index, load in enumerate(loads):
        tag = f"op{index}"
        if index:
            control.append(f"alter iextra dc={load - loads[0]:g}")
        supply = vector(tag, "i", "vin")
        control += ["op", *operating_point_lines(ldo, tag), *probe_print_lines(ldo, tag),
                    f"let {supply} = -i(vin)", f"print {supply}"]
        wanted += names(ldo, tag) + probe_names(ldo, tag) + [supply]
    control += passive_lines(ldo)
    loads_text = ", ".join(f"{load * 1e3:g}" for load in loads)
    text = deck(
        ldo, corner, f"LDO operating points at {loads_text} mA at {corner.name}",
        {"Iload": f"dc {loads[0]:g}", "Iextra": "dc 0"}, control, root, probe_lines(ldo),
    )
    values = spice.parse(spice.run(text, folder), wanted)
    found = capacitors(ldo, values)
    return [
        replace(operating_point(ldo, corner, load, values, f"op{index}", found, probed=True),
                supply=values[vector(f"op{index}", "i", "vin")])
        for index, load in enumerate(loads)
    ]


def extracted_signal(ldo, corner, load, folder, path, root=None):
    """The operating point and the AC sweeps of one corner on the flat netlist at PATH, from one ngspice run.

    The point holds the node voltages, the divider and the MIM capacitances of that
    netlist and no devices, which the model takes from the schematic.
    """
    check_design(ldo)
    units = wiring.mims(path)
    for part, cap in (("CC", ldo.cc), ("C_VRM", ldo.c_vrm), ("CFF", ldo.cff)):
        count = 0 if cap is None else cap.units
        if len(units[part]) != count:
            raise SpiceError(f"{path} holds {len(units[part])} {part} units, the design {count}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    control = ["op"]
    for label, node in EXTRACTED_NODES.items():
        control += [f"let {vector('op', 'v', label)} = v({node})", f"print {vector('op', 'v', label)}"]
    control += [f"let {vector('op', 'i', 'divider')} = vsense#branch", f"print {vector('op', 'i', 'divider')}"]
    names = [vector("op", "v", label) for label in EXTRACTED_NODES] + [vector("op", "i", "divider")]
    for part, instances in units.items():
        for index, instance in enumerate(instances, 1):
            name = vector("c", part, str(index))
            control += [f"let {name} = @c.xdut.{instance}.c1[capacitance]", f"print {name}"]
            names.append(name)
    control += [
        "set wr_singlescale",
        "set wr_vecnames",
        "alter iinj acmag=1",
        *sweep_control("z11"),
        "alter iinj acmag=0",
        "alter vref acmag=1",
        *sweep_control("h_vref"),
        "alter vref acmag=0",
        "alter vin acmag=1",
        *sweep_control("h_vdd"),
    ]
    title = f"LDO small-signal comparison at {corner.name} on the extracted netlist"
    text = deck(ldo, corner, title, {"Iload": f"dc {load:g}"}, control, root, extracted=path)
    values = spice.parse(spice.run(text, folder), names)

    nodes = {label: values[vector("op", "v", label)] for label in EXTRACTED_NODES}
    regulating(corner, load, nodes["VOUT"], "extracted netlist")
    passives = divider(corner, nodes, values[vector("op", "i", "divider")])
    for part, instances in units.items():
        passives[part] = sum(values[vector("c", part, str(index))] for index in range(1, len(instances) + 1))
    point = OperatingPoint(corner=corner.name, load=load, nodes=nodes, passives=passives)
    return point, read_sweep(folder, supply=True)


@dataclass(frozen=True)
class Step:
    low: OperatingPoint
    high: OperatingPoint
    vout_before: float  # V, just before the edge
    vout_min: float  # V, after the edge

    @property
    def droop(self):
        return self.vout_before - self.vout_min


STEP_TIMES = (1e-6, 5e-9, 5e-6, 2e-9)  # s: edge start, edge, window after the edge, largest time step


def load_step(ldo, corner, low, high, folder, root=None):
    """DC operating points at both loads and the transient of the step between them, from one run."""
    check_design(ldo)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_views(ldo, folder)
    start, edge, window, largest = STEP_TIMES
    stop = start + edge + window
    loads = {
        "Iload": f"dc {low:g} pwl(0 {low:g} {start:g} {low:g} {start + edge:g} {high:g} {stop:g} {high:g})",
        "Iextra": "dc 0",
    }
    control = [
        "op",
        *operating_point_lines(ldo, "low"),
        *passive_lines(ldo),
        f"alter iextra dc={high - low:g}",
        "op",
        *operating_point_lines(ldo, "high"),
        "alter iextra dc=0",
        f"tran 0.1n {stop:g} 0 {largest:g}",
        f"meas tran before find v(vout) at={start - 1e-9:g}",
        f"meas tran lowest min v(vout) from={start:g} to={stop:g}",
        "let vout_before = before",
        "let vout_min = lowest",
        "print vout_before",
        "print vout_min",
    ]
    text = deck(ldo, corner, f"LDO load step {low * 1e3:g} to {high * 1e3:g} mA at {corner.name}", loads, control, root)
    log = spice.run(text, folder)
    values = spice.parse(log, names(ldo, "low") + names(ldo, "high") + passive_names(ldo) + ["vout_before", "vout_min"])
    found = capacitors(ldo, values)
    return Step(
        low=operating_point(ldo, corner, low, values, "low", found),
        high=operating_point(ldo, corner, high, values, "high", found),
        vout_before=values["vout_before"],
        vout_min=values["vout_min"],
    )
