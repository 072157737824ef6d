import re
from dataclasses import dataclass
from pathlib import Path

from . import spec
from .errors import LadderError
from .kits import sky130
from .paths import CONFIG

LIBRARY = "libs.tech/combined/sky130.lib.spice"
PASSIVES = ("nom", "high", "low")


class CornerError(LadderError):
    pass


class OwnPassives(CornerError):
    """A process section that loads a res and cap corner of its own, so no other can be swapped in."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float  # V
    temp: float  # C
    res: str = "nom"
    cap: str = "nom"

    def __post_init__(self):
        for label, value in (("res", self.res), ("cap", self.cap)):
            if value not in PASSIVES:
                raise CornerError(f"corner {self.name}: {label} must be one of {', '.join(PASSIVES)}, not {value!r}")


def read(path=CONFIG):
    """The corners of the specification, by name."""
    found = spec.read(path).corners
    if not found:
        raise CornerError(f"{path} names no corner")
    return found


def corner(name, path=CONFIG):
    return spec.read(path).corner(name)


def library_section(text, section):
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", text, re.M | re.S)
    if match is None:
        raise CornerError(f"the combined model library has no section '{section}'")
    return match.group(1).strip().splitlines()


def included(line):
    """The file that an .include line of the library names, or None for another line."""
    words = line.split()
    if len(words) == 2 and words[0].lower() == ".include":
        return words[1].strip("\"'")
    return None


def rescap_name(value):
    return "typical" if value == "nom" else value


def library_header(corner, root=None):
    """Model lines for a process and a res and cap corner, taken from the kit's own process section.

    The combined library's process sections all load nominal passives, so the
    section is copied with its res and cap parameter files and its rescap file
    swapped for the corner's.
    """
    root = Path(root) if root is not None else sky130.pdk_root()
    library = root / LIBRARY
    if not library.is_file():
        raise CornerError(f"model library {library} is missing")
    lines = library_section(library.read_text(), corner.process)

    # SWAP THE PASSIVES
    swaps = {
        "continuous/parameters_res_nom.spice": f"continuous/parameters_res_{corner.res}.spice",
        "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{corner.cap}.spice",
        "rescap/res_typical__cap_typical.spice": f"rescap/res_{rescap_name(corner.res)}__cap_{rescap_name(corner.cap)}.spice",
        "rescap/res_typical__cap_typical__lin.spice": f"rescap/res_{rescap_name(corner.res)}__cap_{rescap_name(corner.cap)}__lin.spice",
    }
    includes = {included(line) for line in lines} - {None}
    missing = set(swaps) - includes
    if missing:
        raise OwnPassives(f"section '{corner.process}' of {library} does not load {', '.join(sorted(missing))}")

    header = []
    for line in lines:
        relative = included(line)
        if relative is not None:
            path = library.parent / swaps.get(relative, relative)
            if not path.is_file():
                raise CornerError(f"corner {corner.name}: model file {path} is missing")
            line = f'.include "{path}"'
        header.append(line)
    return "\n".join(header) + f"\n.temp {corner.temp:g}\n"
