import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import corners as corners_module
from .errors import LadderError
from .paths import CONFIG, ROOT

ASSIGNMENT = re.compile(r"\b(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")  # name=value in a deck's .param line
CORNER_KEYS = ("name", "process", "vdd", "temp")


class SpecError(LadderError):
    pass


@dataclass(frozen=True)
class Row:
    """One [[spec]] row: a bench figure, its bounds and the conditions that signoff runs it at."""
    name: str
    figure: str  # BENCH.NAME
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    samples: int = 0  # mismatch samples, 0 for the corners
    stretch: bool = False
    about: str = ""
    at: tuple = ()  # (condition, tuple of values) pairs as written
    corners: tuple = ()  # the corners that the row is held to, every corner when empty

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def conditions(self):
        return dict(self.at)


@dataclass(frozen=True)
class Binding:
    """A row at one corner, supply and set of deck parameters, each allowed by the row."""
    row: Row
    corner: str
    vdd: float
    parameters: tuple = ()  # (name, value) pairs, sorted by name


@dataclass(frozen=True)
class Spec:
    corners: dict  # name -> corners.Corner, in the order written
    rows: dict  # name -> Row, an included file's rows first
    benches: dict  # name -> deck path, None for a bench that runs a command

    def corner(self, name):
        if name not in self.corners:
            known = ", ".join(self.corners)
            raise corners_module.CornerError(f"unknown corner '{name}': the specification has {known}")
        return self.corners[name]

    def row(self, name):
        if name not in self.rows:
            raise SpecError(f"no row {name} in the specification")
        return self.rows[name]

    def defaults(self, bench):
        """{parameter: text} of the plain defaults in the .param lines of a bench's deck."""
        if bench not in self.benches:
            raise SpecError(f"no [[bench]] named {bench} in the configuration")
        path = self.benches[bench]
        if path is None:
            raise SpecError(f"bench {bench} runs a command, so it has no deck parameters")
        if not path.is_file():
            raise SpecError(f"bench deck {path} is missing")
        found = {}
        for line in path.read_text().splitlines():
            if line.lstrip().lower().startswith(".param"):
                found.update((name, value) for name, value in ASSIGNMENT.findall(line) if not value.startswith("{"))
        return found

    def binding(self, name, corner, vdd=None, named=None):
        """The row NAME at CORNER and VDD with the deck parameters NAMED.

        A condition that the row's own `at` holds once is taken from it, and one that it holds several times must be
        named. A parameter that the row leaves to its deck may be named only at the deck's own default.
        """
        row = self.row(name)
        named = dict(named or {})
        where = f"{name} at {corner}"
        self.corner(corner)
        if row.corners and corner not in row.corners:
            raise SpecError(f"{where}: the row is held to {', '.join(row.corners)} only")
        conditions = row.conditions
        if "temp" in conditions or "temp" in named:
            raise SpecError(f"{where}: a temperature condition moves the corner, which a binding cannot express")
        if "vdd" in named:
            raise SpecError(f"{where}: vdd is given on its own, not among the deck parameters")

        # SUPPLY
        supplies = conditions.get("vdd", (self.corners[corner].vdd,))
        if vdd is None:
            if len(supplies) != 1:
                raise SpecError(f"{where}: the row runs at vdd {', '.join(text(value) for value in supplies)}, "
                                "so the binding one must be named")
            vdd = supplies[0]
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd):
            raise SpecError(f"{where}: vdd must be a finite number, not {vdd!r}")
        if not allowed(vdd, supplies):
            raise SpecError(f"{where}: vdd {text(vdd)} is not one that the row runs at "
                            f"({', '.join(text(value) for value in supplies)})")

        # DECK PARAMETERS
        parameters = {}
        for condition, values in conditions.items():
            if condition == "vdd":
                continue
            if condition in named:
                value = named.pop(condition)
                if not allowed(value, values):
                    raise SpecError(f"{where}: {condition} {text(value)} is not one that the row runs at "
                                    f"({', '.join(text(each) for each in values)})")
                parameters[condition] = next(each for each in values if text(each) == text(value))
            elif len(values) == 1:
                parameters[condition] = values[0]
            else:
                raise SpecError(f"{where}: the row runs at {condition} {', '.join(text(each) for each in values)}, "
                                "so the binding one must be named")
        if named:
            defaults = self.defaults(row.bench)
            for condition, value in named.items():
                if condition not in defaults:
                    raise SpecError(f"{where}: {condition} is neither a condition of the row nor a parameter with a "
                                    f"default in the {row.bench} deck")
                if text(value) != defaults[condition]:
                    raise SpecError(f"{where}: {condition} {text(value)} is not the {row.bench} deck's default "
                                    f"{defaults[condition]}, which the row runs at")
                parameters[condition] = value
        return Binding(row, corner, float(vdd), tuple(sorted(parameters.items())))


def text(value):
    """A condition's value as the deck reads it."""
    if isinstance(value, str):
        return value
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return f"{value:.12g}"
    return repr(value)


def allowed(value, values):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        return False
    return text(value) in {text(each) for each in values}


# READING

def load(path):
    if not path.is_file():
        raise SpecError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} is not TOML: {error}") from None


def tables(path, data, key):
    found = data.get(key, [])
    if not isinstance(found, list) or not all(isinstance(item, dict) for item in found):
        raise SpecError(f"{path}: {key} must be written as [[{key}]] tables")
    return found


def files(path, seen=()):
    """The configuration's files in the order that their rows are read: every included file before its includer."""
    path = Path(path)
    if path.resolve() in seen:
        raise SpecError(f"{path} is included twice")
    seen = (*seen, path.resolve())
    data = load(path)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(item, str) for item in included):
        raise SpecError(f"{path}: include must be a path or a list of paths")
    found = []
    for item in included:
        found += files(Path(item) if Path(item).is_absolute() else ROOT / item, seen)
    return found + [(path, data)]


def number(path, where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: {where}: {key} must be a finite number, not {value!r}")
    return float(value)


def words(path, where, key, value):
    if not isinstance(value, str):
        raise SpecError(f"{path}: {where}: {key} must be a string, not {value!r}")
    return value


def condition(path, where, key, value):
    """The values of one `at` condition as a tuple: a number, a string or a non-empty list of them."""
    values = value if isinstance(value, list) else [value]
    if not values or not all(isinstance(each, (int, float, str)) and not isinstance(each, bool) for each in values):
        raise SpecError(f"{path}: {where}: condition {key} must be a number, a string or a list of them, not {value!r}")
    return tuple(values)


def corner(path, table):
    missing = [key for key in CORNER_KEYS if key not in table]
    if missing:
        raise SpecError(f"{path}: a corner lacks {', '.join(missing)}")
    where = f"corner {table['name']}"
    if "params" in table:
        raise SpecError(f"{path}: {where}: params are not read, so the runs would leave them out")
    try:
        return corners_module.Corner(
            name=words(path, "a corner", "name", table["name"]),
            process=words(path, where, "process", table["process"]),
            vdd=number(path, where, "vdd", table["vdd"]),
            temp=number(path, where, "temp", table["temp"]),
            res=words(path, where, "res", table.get("res", "nom")),
            cap=words(path, where, "cap", table.get("cap", "nom")),
        )
    except corners_module.CornerError as error:
        raise SpecError(f"{path}: {error}") from None


def row(path, table):
    for key in ("name", "figure"):
        if key not in table:
            raise SpecError(f"{path}: a row lacks its {key}" + (f" ({table['name']})" if "name" in table else ""))
    name = words(path, "a row", "name", table["name"])
    figure = words(path, name, "figure", table["figure"])
    if not re.fullmatch(r"[^.\s]+\.[^.\s]+", figure):
        raise SpecError(f"{path}: {name} reads {figure!r}, not BENCH.NAME")
    samples = table.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise SpecError(f"{path}: {name}: samples must be a whole number, not {samples!r}")
    stretch = table.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{path}: {name}: stretch must be true or false, not {stretch!r}")
    at = table.get("at", {})
    if not isinstance(at, dict):
        raise SpecError(f"{path}: {name}: at must be a table of conditions, not {at!r}")
    held = table.get("corners", [])
    if not isinstance(held, list) or not all(isinstance(item, str) for item in held):
        raise SpecError(f"{path}: {name}: corners must be a list of corner names, not {held!r}")
    return Row(
        name=name, figure=figure,
        minimum=number(path, name, "min", table["min"]) if "min" in table else None,
        maximum=number(path, name, "max", table["max"]) if "max" in table else None,
        unit=words(path, name, "unit", table.get("unit", "")), samples=samples, stretch=stretch,
        about=words(path, name, "about", table.get("about", "")),
        at=tuple((key, condition(path, name, key, value)) for key, value in at.items()), corners=tuple(held),
    )


def read(path=CONFIG):
    """The corners, rows and benches of a sign-off configuration and the files that it includes."""
    corners, rows, benches = {}, {}, {}
    for source, data in files(path):
        for table in tables(source, data, "corner"):
            found = corner(source, table)
            if found.name in corners:
                raise SpecError(f"{source}: corner {found.name} is written twice")
            corners[found.name] = found
        for table in tables(source, data, "spec"):
            found = row(source, table)
            if found.name in rows:
                raise SpecError(f"{source}: row {found.name} is written twice")
            rows[found.name] = found
        for table in tables(source, data, "bench"):
            if not isinstance(table.get("name"), str):
                raise SpecError(f"{source}: a bench lacks its name")
            if table["name"] in benches:
                raise SpecError(f"{source}: bench {table['name']} is written twice")
            deck = table.get("deck")
            benches[table["name"]] = ROOT / words(source, table["name"], "deck", deck) if deck is not None else None
    for found in rows.values():
        unknown = [name for name in found.corners if name not in corners]
        if unknown:
            raise SpecError(f"{path}: {found.name} is held to corners that the specification lacks: "
                            f"{', '.join(unknown)}")
    return Spec(corners, rows, benches)
