import pytest

from laddroopsizer import kits
from laddroopsizer.errors import KitError


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kits.load("nokit")


def test_minimums_come_from_the_kit():
    kit = kits.load("sky130")
    assert (kit.device("nfet_g5v0d10v5").wmin, kit.device("nfet_g5v0d10v5").lmin) == (0.42, 0.5)
    assert (kit.device("pfet_g5v0d10v5").wmin, kit.device("pfet_g5v0d10v5").lmin) == (0.42, 0.5)
    assert (kit.device("nfet_01v8").wmin, kit.device("nfet_01v8").lmin) == (0.42, 0.15)
    assert (kit.device("pfet_01v8").wmin, kit.device("pfet_01v8").lmin) == (0.42, 0.15)
    assert (kit.device("res_xhigh_po").wmin, kit.device("res_xhigh_po").lmin) == (0.35, 0.5)
    assert (kit.device("cap_mim_m3_1").wmin, kit.device("cap_mim_m3_1").wmax) == (2.0, 30.0)


def test_layers_come_from_the_kit():
    kit = kits.load("sky130")
    assert kit.layer("diff") == (65, 20)
    assert kit.layer("hvi") == (75, 20)
    assert kit.layer("met1_pin") == (68, 16)
    assert kit.layer("urpm") == (79, 20)


def test_unknown_device_and_layer_fail():
    kit = kits.load("sky130")
    with pytest.raises(KitError):
        kit.device("nfet_g9v")
    with pytest.raises(KitError):
        kit.layer("met9")


def test_missing_pdk_root_fails(monkeypatch, fresh_kit):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kits.load("sky130")


def test_pdk_root_without_the_kit_fails(tmp_path, monkeypatch, fresh_kit):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="does not exist"):
        kits.load("sky130")


def test_copied_kit_files_load(copied_pdk):
    assert kits.load("sky130").layer("poly") == (66, 20)


def test_missing_kit_file_fails(copied_pdk):
    (copied_pdk / "libs.tech/klayout/tech/sky130A.lyp").unlink()
    with pytest.raises(KitError, match="is missing"):
        kits.load("sky130")


def test_garbled_layer_file_fails(copied_pdk):
    path = copied_pdk / "libs.tech/klayout/tech/sky130A.lyp"
    path.write_text(path.read_text().replace("<name>hvi.drawing - 75/20</name>", "<name>hvi.drawing</name>"))
    with pytest.raises(KitError, match="hvi.drawing"):
        kits.load("sky130")


def test_garbled_device_defaults_fail(copied_pdk):
    path = copied_pdk / "libs.tech/magic/sky130A.tcl"
    path.write_text(path.read_text().replace("proc sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults", "proc gone"))
    with pytest.raises(KitError, match="pfet_g5v0d10v5"):
        kits.load("sky130")
