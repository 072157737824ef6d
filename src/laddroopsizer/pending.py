import fnmatch
import re
from pathlib import Path

from .errors import LadderError
from .paths import PENDING

KEY = re.compile(r"^[\w.*?/+-]+(:[\w.*?/+-]+)+$")  # NAME:CHECK[:ITEM], every part named


class PendingError(LadderError):
    pass


def read(path=PENDING):
    """The rows of the pending list as {key: reason}."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list {path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        if not reason.strip() or KEY.match(key) is None:
            raise PendingError(f"{path}:{number}: a row is a key and its reason, not {text!r}")
        if key in rows:
            raise PendingError(f"{path}:{number}: {key} is listed twice")
        rows[key] = reason.strip()
    return rows


def listed(key, rows):
    """The row that covers an own item, or None."""
    for pattern, reason in rows.items():
        if fnmatch.fnmatchcase(key, pattern):
            return pattern, reason
    return None


def judge(key, passed, figure, rows):
    """'pass', 'listed miss' or raises for an unlisted miss or a listed pass."""
    if not key.startswith("own:"):
        raise PendingError(f"own items are keyed own:AREA:ITEM, not {key}")
    row = listed(key, rows)
    if passed and row is not None:
        raise PendingError(f"{key} passes ({figure}) but the row {row[0]} still lists it: remove or narrow the row")
    if not passed and row is None:
        raise PendingError(f"{key} fails ({figure}) and no row of signoff/pending lists it")
    return "pass" if passed else "listed miss"
