import pytest

from laddroopsizer import cli, designs, netlist
from laddroopsizer.block import starting_design
from laddroopsizer.designs import DesignError

ROOT = designs.Path(__file__).resolve().parent.parent
START = ROOT / "designs/start.toml"
KNOWN = ROOT / "designs/known_point.toml"


def edited(tmp_path, old, new, source=KNOWN):
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "point.toml"
    path.write_text(text.replace(old, new))
    return path


def test_start_file_is_the_starting_design():
    assert designs.read(START) == starting_design()


def test_known_point_holds_the_sizes_of_the_issue():
    ldo = designs.read(KNOWN)
    assert (ldo.pass_device.w, ldo.pass_device.l, ldo.pass_device.nf, ldo.pass_device.mult) == (1000, 0.5, 20, 5)
    assert (ldo.ota.input_pair.w, ldo.ota.input_pair.nf, ldo.ota.mirror.w, ldo.ota.mirror.nf) == (160, 8, 40, 4)
    assert ldo.ota.tail.w == 50 and ldo.tail_current == pytest.approx(20e-6)
    assert (ldo.divider.upper.w, ldo.divider.upper.l, ldo.divider.upper.units, ldo.divider.lower.units) == (1.41, 9, 2, 4)
    assert ldo.vout_target == pytest.approx(1.8)
    assert (ldo.cc.units, ldo.c_vrm.units, ldo.cff.units) == (13, 50, 5)
    assert ldo.floorplan == "packed"


def test_known_point_without_cff_has_one_more_cc_unit():
    ldo = designs.read(ROOT / "designs/known_point_no_cff.toml")
    known = designs.read(KNOWN)
    assert ldo.cff is None and ldo.cc.units == 14
    assert ldo.ota == known.ota and ldo.divider == known.divider and ldo.c_vrm == known.c_vrm


def test_a_point_without_c_vrm_leaves_the_table_out():
    ldo = designs.read(ROOT / "designs/known_point_no_decap.toml")
    assert ldo.c_vrm is None and ldo.decap_pins == ("VOUT", "GATE", "VSENSE", "VFB")


@pytest.mark.parametrize("old, new, message", [
    ("[cff]\n", "[cff]\ncolour = 1\n", "unknown key cff.colour"),
    ("nf = 8", "nf = 8\nfingers = 8", "unknown key ota.input_pair.fingers"),
    ("[cff]", "[feedforward]", "unknown key feedforward"),
    ("\n[pass_device]", "pins = 6\n\n[pass_device]", "unknown key pins"),
])
def test_an_unknown_key_fails(tmp_path, old, new, message):
    with pytest.raises(DesignError, match=message):
        designs.read(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("units = 5\n", "\n", "cff lacks units"),
    ("w = 160\n", "", "ota.input_pair lacks w"),
    ("[ota.tail]\nkind = \"nfet_g5v0d10v5\"\nw = 50\nl = 2\nnf = 5\n", "", "ota lacks tail"),
    ("[cc]\nw = 30\nl = 30\nunits = 13\n", "", "the file lacks cc"),
])
def test_a_missing_size_fails(tmp_path, old, new, message):
    with pytest.raises(DesignError, match=message):
        designs.read(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("nf = 8", "nf = 5", "ota: the input pair needs an even finger count"),
    ("units = 5\n", "units = 0\n", "cff: units must be a whole number of at least 1, not 0"),
    ("w = 1.41\nl = 9\nunits = 2", "w = 1.4\nl = 9\nunits = 2", "res_xhigh_po W = 1.4 um is not one of the kit's widths"),
    ("w = 50\nl = 2\nnf = 5", "w = 50\nl = 1.5\nnf = 5", "tail and bias diode must have one length"),
    ("w = 1.41\nl = 9\nunits = 4", "w = 0.35\nl = 9\nunits = 4", "RF1 and RF2 must be made of one unit"),
    ("w = 30\nl = 30\nunits = 5\n", "w = 30.005\nl = 30\nunits = 5\n", "cap_mim_m3_1 W = 30.005 um is above"),
    ("kind = \"pfet_g5v0d10v5\"\nw = 1000", "kind = \"nokit_fet\"\nw = 1000", "has no device 'nokit_fet'"),
])
def test_a_size_the_device_checks_refuse_fails(tmp_path, old, new, message):
    with pytest.raises(DesignError, match=message):
        designs.read(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("units = 5\n", "units = 5.0\n", "cff.units must be a int, not 5.0"),
    ("w = 160", "w = \"160\"", "ota.input_pair.w must be a float, not '160'"),
    ("nf = 8", "nf = true", "ota.input_pair.nf must be a int, not True"),
    ("\n[pass_device]", "rz = 5\n\n[pass_device]", "rz must be a table"),
])
def test_a_value_of_the_wrong_type_fails(tmp_path, old, new, message):
    with pytest.raises(DesignError, match=message):
        designs.read(edited(tmp_path, old, new))


def test_a_floorplan_outside_the_two_fails(tmp_path):
    path = edited(tmp_path, "floorplan = \"channel\"", "floorplan = \"folded\"", source=START)
    with pytest.raises(DesignError, match="the floorplan is one of channel, packed, not 'folded'"):
        designs.read(path)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        designs.read(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[cc\nw = 30\n")
    with pytest.raises(DesignError, match="is not TOML"):
        designs.read(garbled)


def test_netlists_of_a_point_from_the_command_line(tmp_path):
    assert cli.main(["netlists", "--design", str(KNOWN), "--views", str(tmp_path)]) == 0
    decap = (tmp_path / "ldo18_decap.spice").read_text()
    assert ".subckt ldo18_decap VOUT GATE VSS VSENSE VFB" in decap
    assert decap.count("VFB VSENSE sky130_fd_pr__cap_mim_m3_1") == 5
    assert "Xdecap VOUT GATE VSS VSENSE VFB ldo18_decap" in (tmp_path / "ldo18.spice").read_text()


def test_a_bad_point_on_the_command_line_writes_nothing(tmp_path, capsys):
    bad = edited(tmp_path, "nf = 8", "nf = 5")
    assert cli.main(["netlists", "--design", str(bad), "--views", str(tmp_path / "views")]) == 2
    assert "even finger count" in capsys.readouterr().err
    assert not (tmp_path / "views").exists()


def test_the_command_writes_the_default_design(tmp_path):
    from laddroopsizer import designs
    assert cli.main(["netlists", "--views", str(tmp_path)]) == 0
    for cell, text in netlist.views(designs.default()).items():
        assert (tmp_path / f"{cell}.spice").read_text() == f"{netlist.HEADER}\n{text}\n"


def built_views(ldo, folder):
    from laddroopsizer import layout, lef
    layout.write_gds(ldo, folder / "gds")
    return netlist.write_views(ldo, folder) + lef.write_lefs(ldo, folder / "gds", folder)


def test_default_design_gives_the_committed_views(tmp_path):
    written = built_views(designs.default(), tmp_path)
    assert sorted(path.name for path in written) == sorted(path.name for path in (ROOT / "views").glob("*.*")
                                                           if path.suffix in (".spice", ".lef"))
    for path in written:
        assert path.read_text() == (ROOT / "views" / path.name).read_text(), path.name


def test_another_design_does_not_give_the_committed_views(tmp_path):
    written = built_views(designs.read(KNOWN), tmp_path)
    differ = [path.name for path in written if path.read_text() != (ROOT / "views" / path.name).read_text()]
    assert "ldo18_ota.spice" in differ and "ldo18.lef" in differ
