import pytest

from laddroopsizer import pending
from laddroopsizer.pending import PendingError

ROWS = {"own:startup:*": "not built yet", "own:droop:return_0p1us": "measured 0.9 V"}


def test_listed_miss_passes():
    assert pending.judge("own:droop:return_0p1us", False, "0.9 V", ROWS) == "listed miss"
    assert pending.judge("own:startup:no_load", False, "1.96 V", ROWS) == "listed miss"


def test_unlisted_miss_fails():
    with pytest.raises(PendingError, match="no row"):
        pending.judge("own:droop:return_1us", False, "0.5 V", ROWS)


def test_listed_pass_fails():
    with pytest.raises(PendingError, match="remove or narrow"):
        pending.judge("own:droop:return_0p1us", True, "0.1 V", ROWS)


def test_unlisted_pass():
    assert pending.judge("own:droop:return_1us", True, "0.1 V", ROWS) == "pass"


def test_key_outside_own_fails():
    with pytest.raises(PendingError):
        pending.judge("ldo18:spec:B4_droop", True, "", ROWS)


def test_project_list_reads():
    rows = pending.read()
    lines = [line for line in pending.PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    assert len(rows) == len(lines)
    assert rows["own:model:table_i:z11_peak"].startswith("28.6 ohm")


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        pending.read(tmp_path / "pending")


@pytest.mark.parametrize("line", [
    "own:model:tt:schematic:z11_phase",
    ":  y",
    "own: no item",
    "own:: empty part",
    ":own:model leading colon",
    "own:model: trailing colon",
    "own reason without a colon",
])
def test_garbled_row_fails(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text(f"own:startup:* not built yet\n{line}\n")
    with pytest.raises(PendingError, match=":2: a row is a key and its reason"):
        pending.read(path)


def test_duplicate_key_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("own:droop:* first reason\nown:startup:* other\nown:droop:* second reason\n")
    with pytest.raises(PendingError, match=":3: own:droop:\\* is listed twice"):
        pending.read(path)


def test_rows_read_with_comments_and_blank_lines(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# heading\n\nldo18:spec:B4_droop  222 mV at ss_hot\nown:startup:tt:3.6V:no_load_peak 2.1 V\n")
    assert pending.read(path) == {"ldo18:spec:B4_droop": "222 mV at ss_hot", "own:startup:tt:3.6V:no_load_peak": "2.1 V"}
