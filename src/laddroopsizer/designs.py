import tomllib
from pathlib import Path

from .block import BiasPullup, Divider, Ldo, Ota, TailTracking
from .devices import MimCap, Mosfet, Resistor
from .errors import DeviceError, LadderError
from .paths import DESIGNS

# SCHEMA
# each table: {key: (part type or value type, required)}; a part type is read as a table of its own
MOSFET = {"kind": (str, True), "w": (float, True), "l": (float, True), "nf": (int, True), "mult": (int, False)}
RESISTOR = {"kind": (str, True), "w": (float, True), "l": (float, True), "units": (int, True)}
MIMCAP = {"w": (float, True), "l": (float, True), "units": (int, True), "kind": (str, False)}
PULLUP = {"sense": (Mosfet, True), "load": (Mosfet, True), "stack": (int, True), "inverter_p": (Mosfet, True),
          "inverter_n": (Mosfet, True), "switch": (Mosfet, True)}
TRACKING = {"sense": (Mosfet, True), "diode": (Mosfet, True), "mirror": (Mosfet, True)}
OTA = {"input_pair": (Mosfet, True), "mirror": (Mosfet, True), "tail": (Mosfet, True), "bias": (Mosfet, True),
       "dummies": (int, False), "pullup": (BiasPullup, False), "tracking": (TailTracking, False)}
DIVIDER = {"upper": (Resistor, True), "lower": (Resistor, True)}
LDO = {"name": (str, False), "floorplan": (str, False), "vref": (float, False), "ibias": (float, False),
       "pass_device": (Mosfet, True), "ota": (Ota, True), "divider": (Divider, True), "cc": (MimCap, True),
       "c_vrm": (MimCap, False), "cff": (MimCap, False), "rz": (Resistor, False)}
TABLES = {Mosfet: MOSFET, Resistor: RESISTOR, MimCap: MIMCAP, BiasPullup: PULLUP, TailTracking: TRACKING, Ota: OTA,
          Divider: DIVIDER, Ldo: LDO}
DEVICES = (Mosfet, Resistor, MimCap)  # take the kit
DEFAULT = DESIGNS / "crossings_probe.toml"  # the block that is built and signed off


class DesignError(LadderError):
    pass


def value(path, where, kind, given):
    # TOML reads 1000 as an integer, which is a length all the same
    if kind is float and isinstance(given, int) and not isinstance(given, bool):
        return given
    if not isinstance(given, kind) or isinstance(given, bool):
        raise DesignError(f"{path}: {where} must be a {kind.__name__}, not {given!r}")
    return given


def build(path, where, part, table, kit):
    schema = TABLES[part]
    if not isinstance(table, dict):
        raise DesignError(f"{path}: {where or 'the file'} must be a table")
    unknown = sorted(set(table) - set(schema))
    if unknown:
        raise DesignError(f"{path}: unknown key {', '.join(f'{where}.{key}'.lstrip('.') for key in unknown)}")
    missing = [key for key, (_, required) in schema.items() if required and key not in table]
    if missing:
        raise DesignError(f"{path}: {where or 'the file'} lacks {', '.join(missing)}")
    arguments = {}
    for key, given in table.items():
        kind, _ = schema[key]
        name = f"{where}.{key}".lstrip(".")
        arguments[key] = build(path, name, kind, given, kit) if kind in TABLES else value(path, name, kind, given)
    if part in DEVICES:
        arguments["kit"] = kit
    try:
        return part(**arguments)
    except DeviceError as error:
        raise DesignError(f"{path}: {where or 'the block'}: {error}") from None


def read(path, kit="sky130"):
    """The Ldo of a design point file, every size checked as the block's own constructor checks it."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path} is not TOML: {error}") from None
    return build(path, "", Ldo, table, kit)


def default(kit="sky130"):
    """The block's default design, which the views, the layouts and the sign-off hold."""
    return read(DEFAULT, kit)


# WRITING

def table_lines(part, schema):
    lines = []
    for key, (kind, _) in schema.items():
        value = getattr(part, key)
        if kind in TABLES or value is None:
            continue
        if key == "kind" and schema is MIMCAP:
            continue
        lines.append(f"{key} = {value!r}" if isinstance(value, str) else f"{key} = {value:g}" if isinstance(value, float)
                     else f"{key} = {value}")
    return [line.replace("'", '"') for line in lines]


def dumps(ldo, first_line):
    """The design point file of an Ldo, which read() gives back equal."""
    if ldo.rz is not None:
        raise DesignError("writing a design with RZ is not supported")
    lines = [first_line, *table_lines(ldo, LDO), ""]

    def part(name, value, schema):
        lines.extend([f"[{name}]", *table_lines(value, schema), ""])

    part("pass_device", ldo.pass_device, MOSFET)
    for role in ("input_pair", "mirror", "tail", "bias"):
        part(f"ota.{role}", getattr(ldo.ota, role), MOSFET)
    if ldo.ota.pullup is not None:
        part("ota.pullup", ldo.ota.pullup, PULLUP)
        for role in ("sense", "load", "inverter_p", "inverter_n", "switch"):
            part(f"ota.pullup.{role}", getattr(ldo.ota.pullup, role), MOSFET)
    if ldo.ota.tracking is not None:
        for role in ("sense", "diode", "mirror"):
            part(f"ota.tracking.{role}", getattr(ldo.ota.tracking, role), MOSFET)
    part("divider.upper", ldo.divider.upper, RESISTOR)
    part("divider.lower", ldo.divider.lower, RESISTOR)
    for name in ("cc", "c_vrm", "cff"):
        if getattr(ldo, name) is not None:
            part(name, getattr(ldo, name), MIMCAP)
    return "\n".join(lines).rstrip() + "\n"
