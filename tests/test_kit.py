import re

import pytest

from laddroopsizer import kits
from laddroopsizer.errors import KitError
from laddroopsizer.kits import sky130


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


# MODEL BINS
MODELS = "libs.tech/combined/continuous/models_fet.spice"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
HV_P_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"


def edges(device):
    """Least lmin, greatest lmax, least wmin and greatest wmax of a device's bins, in um."""
    bins = device.bins
    return (min(one[0] for one in bins), max(one[1] for one in bins), min(one[2] for one in bins),
            max(one[3] for one in bins))


def edit_subcircuit(text, model, edit):
    """TEXT with EDIT applied to the subcircuit of MODEL alone."""
    start = text.index(f".subckt  {model} ")
    end = text.index(f".ends {model}", start)
    return text[:start] + edit(text[start:end]) + text[end:]


def include_in_section(copied_pdk, section, relative):
    """Make SECTION of the copied library load RELATIVE in place of models_fet.spice."""
    path = copied_pdk / LIBRARY
    text = path.read_text()
    start = text.index(f".lib {section}\n")
    end = text.index(f".endl {section}\n", start)
    body = text[start:end].replace(".include continuous/models_fet.spice", f".include {relative}")
    path.write_text(text[:start] + body + text[end:])


def test_bins_come_from_the_models():
    kit = kits.load("sky130")
    assert len(kit.device("nfet_g5v0d10v5").bins) == 56
    assert len(kit.device("pfet_g5v0d10v5").bins) == 49
    for kind in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        assert edges(kit.device(kind)) == (0.5, 20.2, 0.42, 1010.0)
    for kind in ("nfet_01v8", "pfet_01v8"):
        assert edges(kit.device(kind)) == (0.15, 20.2, 0.42, 1010.0)
    assert kit.device("res_xhigh_po").bins == () and kit.device("cap_mim_m3_1").bins == ()


def test_copied_model_files_give_the_same_bins(copied_pdk):
    device = kits.load("sky130").device("pfet_g5v0d10v5")
    assert len(device.bins) == 49 and edges(device) == (0.5, 20.2, 0.42, 1010.0)


def test_missing_model_file_fails(copied_pdk):
    (copied_pdk / MODELS).unlink()
    with pytest.raises(KitError, match="models_fet.spice is missing"):
        kits.load("sky130")


def test_missing_model_library_fails(copied_pdk):
    (copied_pdk / LIBRARY).unlink()
    with pytest.raises(KitError, match="sky130.lib.spice is missing"):
        kits.load("sky130")


@pytest.mark.parametrize("old, new, message", [
    (f".subckt  {HV_P_MODEL} ", ".subckt  gone ", f"no model file of section 'tt' defines {HV_P_MODEL}"),
    (".model phv_model.", ".model other.", f"{HV_P_MODEL} has no binned model cards phv_model.N"),
    ("Msky130_fd_pr__pfet_g5v0d10v5 ", "Rgone ", f"subcircuit {HV_P_MODEL} holds no MOSFET"),
    ("+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 2E-5\n+ wmax = 1.01E-3",
     "+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 2E-5\n+ wmax = wide", "phv_model.1 of .* gives no plain"),
    ("+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 2E-5\n+ wmax = 1.01E-3",
     "+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 2E-5\n+ version = 4.5", "phv_model.1 of .* gives no plain"),
    ("+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 2E-5\n+ wmax = 1.01E-3",
     "+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 2E-5\n+ wmax = 1.01E-3 wmax = 2E-3",
     "phv_model.1 of .* gives no plain"),
    ("+ level = 54 lmin = 8E-6 lmax = 2.02E-5", "+ level = 54 lmin = 2.02E-5 lmax = 8E-6", "phv_model.1 of .* empty bin"),
])
def test_garbled_model_file_fails(copied_pdk, old, new, message):
    path = copied_pdk / MODELS
    text = path.read_text()
    path.write_text(edit_subcircuit(text, HV_P_MODEL, lambda body: body.replace(old, new)))
    with pytest.raises(KitError, match=message):
        kits.load("sky130")


def test_subcircuit_without_ends_fails(copied_pdk):
    path = copied_pdk / MODELS
    text = path.read_text()
    start = text.index(f".subckt  {HV_P_MODEL} ")
    path.write_text(text[:start] + text[start:].replace(".ends", "* ends"))
    with pytest.raises(KitError, match=f"subcircuit {HV_P_MODEL} has no .ends"):
        kits.load("sky130")


def test_model_defined_twice_in_a_section_fails(copied_pdk):
    path = copied_pdk / LIBRARY
    text = path.read_text()
    path.write_text(text.replace(".include continuous/models_fet.spice",
                                 ".include continuous/models_fet.spice\n.include continuous/models_fet.spice", 1))
    with pytest.raises(KitError, match="section 'tt' defines .* twice"):
        kits.load("sky130")


def test_library_without_a_loadable_section_fails(copied_pdk):
    path = copied_pdk / LIBRARY
    path.write_text(path.read_text().replace("continuous/parameters_res_nom.spice", "continuous/parameters_res_low.spice"))
    with pytest.raises(KitError, match="no process section"):
        kits.load("sky130")


def narrowed(text, wmax):
    """models_fet.spice with the widest bins of the thick-oxide pfet ending at WMAX."""
    return edit_subcircuit(text, HV_P_MODEL, lambda body: body.replace("wmax = 1.01E-3", f"wmax = {wmax}"))


@pytest.mark.parametrize("sections", [("tt",), ("fs_mm",), ("tt", "fs_mm")])
def test_sections_that_differ_keep_the_common_bins(copied_pdk, sections):
    text = (copied_pdk / MODELS).read_text()
    (copied_pdk / "libs.tech/combined/continuous/models_narrow.spice").write_text(narrowed(text, "5E-4"))
    for section in sections:
        include_in_section(copied_pdk, section, "continuous/models_narrow.spice")
    kit = kits.load("sky130")
    assert edges(kit.device("pfet_g5v0d10v5")) == (0.5, 20.2, 0.42, 500.0)
    assert edges(kit.device("nfet_g5v0d10v5")) == (0.5, 20.2, 0.42, 1010.0)


@pytest.mark.parametrize("tt, ss", [("5E-4", "1E-4"), ("1E-4", "5E-4")])
def test_narrower_section_wins_in_either_order(copied_pdk, tt, ss):
    text = (copied_pdk / MODELS).read_text()
    for section, wmax in (("tt", tt), ("ss", ss)):
        (copied_pdk / f"libs.tech/combined/continuous/models_{section}.spice").write_text(narrowed(text, wmax))
        include_in_section(copied_pdk, section, f"continuous/models_{section}.spice")
    assert edges(kits.load("sky130").device("pfet_g5v0d10v5"))[3] == 100.0


def test_sections_without_a_common_bin_fail(copied_pdk):
    text = (copied_pdk / MODELS).read_text()
    apart = edit_subcircuit(text, HV_P_MODEL, lambda body: re.sub(r"\bwmin = \S+", "wmin = 2E-3",
                                                                  re.sub(r"\bwmax = \S+", "wmax = 3E-3", body)))
    (copied_pdk / "libs.tech/combined/continuous/models_apart.spice").write_text(apart)
    include_in_section(copied_pdk, "ss", "continuous/models_apart.spice")
    with pytest.raises(KitError, match=f"no size of {HV_P_MODEL} falls in a model bin of every process section"):
        kits.load("sky130")
