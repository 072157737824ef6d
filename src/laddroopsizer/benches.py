import re
from pathlib import Path

from . import corners, netlist, spice
from .errors import LadderError
from .paths import BENCHES, EXTRACTED

ASSIGNMENT = re.compile(r"(\b(\w+)\s*=\s*)(\{[^}]*\}|[^\s{}]+)")  # name=value in a .param line
NOISE_LINE = re.compile(r"^\s*onoise_total[._](\S+)\s*=\s*(\S+)\s*$", re.I)  # one generator or device


class BenchError(LadderError):
    pass


def deck(name, corner, cells, parameters=None, control=(), benches=BENCHES, root=None):
    """A deck of benches/ made runnable at one corner, with the given cell netlists.

    The models, temperature, parameters and cells go right after the title line, as
    signoff places them. CONTROL lines go at the end of the deck's control block.
    """
    path = Path(benches) / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"bench deck {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip()[:1] in ("*", "."):
        raise BenchError(f"{path} does not start with a title line")
    values = {"vdd": corner.vdd, **(parameters or {})}
    header = [
        lines[0],
        corners.library_header(corner, root),
        *[f".param {key}={value}" for key, value in values.items()],
        *[f'.include "{Path(cell).resolve()}"' for cell in cells],
        spice.Limits().options(),
    ]

    # a deck's own .param default would win over the header's, so the given values replace it
    body = [overridden(line, parameters or {}) for line in lines[1:]]

    # extra control lines before the deck's own .endc
    if control:
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
        if len(ends) != 1:
            raise BenchError(f"{path} has {len(ends)} .endc lines, expected one")
        body = body[: ends[0]] + list(control) + body[ends[0]:]
    return "\n".join(header + body) + "\n"


def overridden(line, parameters):
    """A .param line with the values of PARAMETERS in place of the deck's own defaults."""
    if not line.lstrip().lower().startswith(".param") or not parameters:
        return line

    def replace(match):
        key = match.group(2)
        return f"{match.group(1)}{parameters[key]}" if key in parameters else match.group(0)

    return ASSIGNMENT.sub(replace, line)


def schematic_cells(ldo, folder):
    """The generated views of a design, written into FOLDER."""
    return netlist.write_views(ldo, folder)


def extracted_cells(ldo, folder=EXTRACTED):
    path = Path(folder) / f"{ldo.name}.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing; run signoff extract signoff/ldo18.toml {ldo.name} first")
    return [path]


def run(name, corner, cells, folder, names, parameters=None, control=(), benches=BENCHES, root=None):
    """Run a bench deck in FOLDER and return the log and the figures NAMES."""
    text = deck(name, corner, cells, parameters, control, benches, root)
    log = spice.run(text, folder)
    try:
        return log, spice.parse(log, names)
    except spice.SpiceError as error:
        raise BenchError(f"{name} at {corner.name}: {error}") from None


def noise_contributions(log):
    """Integrated output noise power (V^2) of every generator that ngspice printed from plot noise2.

    The bench runs .noise with set sqrnoise, so a generator that the kit gives negative
    thermal noise shows as a negative power.
    """
    contributions = {}
    for line in log.splitlines():
        match = NOISE_LINE.match(line)
        if match is None:
            continue
        name = match.group(1).lower()
        if name in contributions:
            raise BenchError(f"the noise of {name} is printed more than once")
        try:
            contributions[name] = spice.number(match.group(2), name)
        except spice.SpiceError as error:
            raise BenchError(str(error)) from None
    if not contributions:
        raise BenchError("the log holds no integrated noise of any generator")
    return contributions


def device_noise(contributions, device):
    """The integrated noise power of one device, all its generators together."""
    name = device.lower()
    if name not in contributions:
        raise BenchError(f"no integrated noise of {device} was printed")
    return contributions[name]
