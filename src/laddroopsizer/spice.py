import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .errors import LadderError
from .tools import require_program

SPICEINIT = (
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set num_threads=1",
)

# lines that void a run even when ngspice exits with 0
ERROR_PATTERNS = (
    r"^\s*error\b",
    r"\berror:",
    r"\bfatal\b",
    r"simulation\(s\) aborted",
    r"simulation interrupted",
    r"timestep too small",
    r"is not available or has zero length",
    r"no such vector",
    r"unknown subckt",
    r"could not find",
    r"can't find",
)
ERROR = re.compile("|".join(ERROR_PATTERNS), re.I)
NAMED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(?:\s+at\s*=\s*\S+)?\s*$")  # a meas line ends at= time


class SpiceError(LadderError):
    pass


@dataclass(frozen=True)
class Limits:
    """Counts that bound one ngspice run."""
    op_iterations: int = 200  # itl1
    sweep_iterations: int = 100  # itl2
    point_iterations: int = 20  # itl4, per time point
    log_lines: int = 100_000  # a run that prints more is stopped

    def options(self):
        return f".options itl1={self.op_iterations} itl2={self.sweep_iterations} itl4={self.point_iterations}"


def error_lines(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def run(deck, folder, limits=Limits()):
    """Run a deck with ngspice -b in its own folder and return the log."""
    program = require_program("ngspice")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # RUN
    # The log is read line by line so that a run stuck printing is stopped by count.
    lines = []
    with subprocess.Popen(
        [program, "-b", "deck.sp"],
        cwd=folder,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
        env=environment,
    ) as process:
        for line in process.stdout:
            lines.append(line)
            if len(lines) > limits.log_lines:
                process.kill()
                break
        code = process.wait()
    log = "".join(lines)
    (folder / "run.log").write_text(log)

    # VERDICT
    if len(lines) > limits.log_lines:
        raise SpiceError(f"{folder}: ngspice printed more than {limits.log_lines} lines and was stopped")
    if code != 0:
        tail = "".join(lines[-15:])
        raise SpiceError(f"{folder}: ngspice exited with {code}\n{tail}")
    errors = error_lines(log)
    if errors:
        raise SpiceError(f"{folder}: ngspice reported an error: {errors[0]}")
    return log


def number(text, name="value"):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{name} = {text} is not finite")
    return value


def parse(log, names):
    """The named numbers of a log, each printed exactly once as 'name = number', or by meas with ' at= time'."""
    errors = error_lines(log)
    if errors:
        raise SpiceError(f"ngspice reported an error: {errors[0]}")
    wanted = {name.lower() for name in names}
    values = {}
    for line in log.splitlines():
        match = NAMED.match(line)
        if match is None or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in values:
            raise SpiceError(f"{name} is printed more than once")
        values[name] = number(match.group(2), name)
    missing = sorted(wanted - set(values))
    if missing:
        raise SpiceError(f"the log lacks {', '.join(missing[:5])}" + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return values


def read_table(path, columns, rows):
    """A wrdata file written with wr_vecnames and wr_singlescale, as a list of columns."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{path} is empty")
    header = lines[0].split()
    if header != list(columns):
        raise SpiceError(f"{path}: columns {' '.join(header)}, expected {' '.join(columns)}")
    if len(lines) - 1 != rows:
        raise SpiceError(f"{path}: {len(lines) - 1} rows, expected {rows}")
    table = [[] for _ in columns]
    for number_of_line, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(columns):
            raise SpiceError(f"{path}:{number_of_line}: {len(words)} values, expected {len(columns)}")
        for column, word in zip(table, words):
            column.append(number(word, f"{path}:{number_of_line}"))
    return table


def sweep_points(start, stop, per_decade):
    """The point count of ac dec PER_DECADE START STOP."""
    return int(math.floor(per_decade * math.log10(stop / start) + 1e-9)) + 1
