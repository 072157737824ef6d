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
    assert all(reason for reason in rows.values())


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        pending.read(tmp_path / "pending")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("own:model:tt:schematic:z11_phase\n")
    with pytest.raises(PendingError, match="key and its reason"):
        pending.read(path)
