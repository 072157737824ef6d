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


XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def edit_defaults(path, size, old, new):
    """Replace old by new in the defaults procedure of one res_xhigh_po width of a copied sky130A.tcl."""
    text = path.read_text()
    start = text.index(f"proc sky130::sky130_fd_pr__res_xhigh_po_{size}_defaults")
    end = text.index("\n}", start)
    assert old in text[start:end]
    path.write_text(text[:start] + text[start:end].replace(old, new) + text[end:])


def test_xhigh_po_widths_come_from_the_kit():
    kit = kits.load("sky130")
    device = kit.device("res_xhigh_po")
    assert device.widths == XHIGH_PO_WIDTHS
    assert (device.wmin, device.wmax, device.lmin) == (0.35, 5.73, 0.5)
    assert all(kit.device(kind).widths == () for kind in kit.devices if kind != "res_xhigh_po")


def test_xhigh_po_widths_are_sorted_in_either_order(copied_pdk):
    path = copied_pdk / "libs.tech/magic/sky130A.tcl"
    edit_defaults(path, "0p35", "wmin 0.350", "wmin 5.730")
    edit_defaults(path, "0p35", "wmax 0.350", "wmax 5.730")
    edit_defaults(path, "5p73", "wmin 5.730", "wmin 0.350")
    edit_defaults(path, "5p73", "wmax 5.730", "wmax 0.350")
    device = kits.load("sky130").device("res_xhigh_po")
    assert device.widths == XHIGH_PO_WIDTHS
    assert (device.wmin, device.wmax) == (0.35, 5.73)


def test_missing_width_procedure_fails(copied_pdk):
    path = copied_pdk / "libs.tech/magic/sky130A.tcl"
    path.write_text(path.read_text().replace("proc sky130::sky130_fd_pr__res_xhigh_po_2p85_defaults", "proc gone"))
    with pytest.raises(KitError, match="no defaults for sky130_fd_pr__res_xhigh_po_2p85"):
        kits.load("sky130")


def test_width_procedure_with_a_range_fails(copied_pdk):
    edit_defaults(copied_pdk / "libs.tech/magic/sky130A.tcl", "1p41", "wmax 1.410", "wmax 1.500")
    with pytest.raises(KitError, match="sky130_fd_pr__res_xhigh_po_1p41 .* not one fixed width"):
        kits.load("sky130")


def test_width_procedure_without_wmax_fails(copied_pdk):
    edit_defaults(copied_pdk / "libs.tech/magic/sky130A.tcl", "0p69", "wmax 0.690", "")
    with pytest.raises(KitError, match="sky130_fd_pr__res_xhigh_po_0p69 in sky130A.tcl give no wmax"):
        kits.load("sky130")


def test_widths_that_differ_in_lmin_fail(copied_pdk):
    edit_defaults(copied_pdk / "libs.tech/magic/sky130A.tcl", "2p85", "lmin 0.50", "lmin 0.80")
    with pytest.raises(KitError, match="widths of res_xhigh_po differ in lmin .*_2p85 0.8"):
        kits.load("sky130")


def test_width_procedure_without_lmin_fails(copied_pdk):
    edit_defaults(copied_pdk / "libs.tech/magic/sky130A.tcl", "0p69", "lmin 0.50", "")
    with pytest.raises(KitError, match="sky130_fd_pr__res_xhigh_po_0p69 in sky130A.tcl give no lmin"):
        kits.load("sky130")
