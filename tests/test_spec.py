import pytest

from laddroopsizer import spec
from laddroopsizer.corners import CornerError
from laddroopsizer.paths import CONFIG, LIMITS, ROOT
from laddroopsizer.spec import SpecError

PROJECT = spec.read()

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.0
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 2.4
temp = 125
"""

ROW = """
[[spec]]
name = "{name}"
figure = "droop.droop_mv"
max = 200
unit = "mV"
at = {at}
"""


def config(tmp_path, text, limits=CORNERS, name="config.toml"):
    """A configuration that includes a limits file, both in TMP_PATH."""
    (tmp_path / "limits.toml").write_text(limits)
    path = tmp_path / name
    path.write_text(f'include = "{tmp_path / "limits.toml"}"\n' + text)
    return path


# READING

def test_project_corners_rows_and_benches():
    assert list(PROJECT.corners) == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert (PROJECT.corners["ss_cold"].temp, PROJECT.corners["ss_cold"].res) == (-40.0, "high")
    droop = PROJECT.rows["B4_droop"]
    assert (droop.figure, droop.bench, droop.minimum, droop.maximum, droop.unit) == ("droop.droop_mv", "droop", None,
                                                                                    200.0, "mV")
    assert droop.conditions == {"vdd": (2.4, 3.6)}
    assert PROJECT.rows["R2_return_droop"].conditions["delay"] == ("0.1u", "0.3u", "1u", "2u", "3u", "10u")
    assert PROJECT.rows["startup_no_bias_peak"].conditions["bias"] == (0,)
    assert PROJECT.rows["B1_mc_vout_min"].samples == 40 and PROJECT.rows["S1_z11_peak"].stretch
    assert PROJECT.rows["S3_noise"].about.startswith("output noise") and PROJECT.rows["S3_noise"].at == ()
    assert PROJECT.benches["droop"] == ROOT / "benches" / "droop.sp"


def test_the_configuration_reads_its_limits_file_first():
    assert [path for path, _ in spec.files(CONFIG)] == [LIMITS, CONFIG]


def test_included_rows_come_first(tmp_path):
    path = config(tmp_path, ROW.format(name="own", at="{vdd = 3.0}"), CORNERS + ROW.format(name="locked", at="{}"))
    assert list(spec.read(path).rows) == ["locked", "own"]
    assert list(spec.read(path).corners) == ["tt", "ss_hot"]


@pytest.mark.parametrize("own, locked", [("A", "A"), ("B", "B")])
def test_row_written_twice_fails(tmp_path, own, locked):
    path = config(tmp_path, ROW.format(name=own, at="{}"), CORNERS + ROW.format(name=locked, at="{}"))
    with pytest.raises(SpecError, match=f"row {own} is written twice"):
        spec.read(path)


def test_row_written_twice_in_one_file_fails(tmp_path):
    path = config(tmp_path, ROW.format(name="A", at="{}") + ROW.format(name="A", at="{vdd = 3.0}"))
    with pytest.raises(SpecError, match="config.toml: row A is written twice"):
        spec.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="config.toml is missing"):
        spec.read(tmp_path / "config.toml")


def test_missing_include_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    with pytest.raises(SpecError, match="limits.toml is missing"):
        spec.read(path)


def test_file_included_twice_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(f'include = ["{path}"]\n')
    with pytest.raises(SpecError, match="config.toml is included twice"):
        spec.read(path)


@pytest.mark.parametrize("text", ["[[spec]\nname =", "spec = 3\n", "include = 4\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match="not TOML|must be written as|include must be"):
        spec.read(path)


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nfigure = "droop.droop_mv"\nmax = 1\n', "a row lacks its name"),
    ('[[spec]]\nname = "A"\nmax = 1\n', r"a row lacks its figure \(A\)"),
    ('[[spec]]\nname = "A"\nfigure = "droop_mv"\nmax = 1\n', "A reads 'droop_mv', not BENCH.NAME"),
    ('[[spec]]\nname = "A"\nfigure = "droop.droop_mv"\nmax = "200"\n', "A: max must be a finite number"),
    ('[[spec]]\nname = "A"\nfigure = "droop.droop_mv"\nmax = 1\nsamples = 2.5\n', "samples must be a whole number"),
    ('[[spec]]\nname = "A"\nfigure = "droop.droop_mv"\nmax = 1\ncorners = ["xx"]\n',
     "corners that the specification lacks: xx"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "3.0"\ntemp = 27\n', "corner tt: vdd must be a finite number"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.0\n', "a corner lacks temp"),
])
def test_garbled_row_or_corner_fails(tmp_path, text, message):
    with pytest.raises(SpecError, match=message):
        spec.read(config(tmp_path, text))


@pytest.mark.parametrize("at", ["{vdd = 2.4}", '{iload = "5m"}', '{vdd = [2.4, 3.6], iload = ["0", "50u"], bias = [0]}'])
def test_numbers_strings_and_lists_of_them_are_conditions(tmp_path, at):
    assert spec.read(config(tmp_path, ROW.format(name="A", at=at))).rows["A"].at


@pytest.mark.parametrize("at", ["{vdd = true}", "{vdd = [2.4, [3.6]]}", "{vdd = []}", "{iload = {low = 0}}",
                                '{iload = ["0", false]}', '"vdd"'])
def test_condition_of_another_kind_fails(tmp_path, at):
    with pytest.raises(SpecError, match="must be a number, a string or a list of them|at must be a table"):
        spec.read(config(tmp_path, ROW.format(name="A", at=at)))


# BINDING CONDITIONS

def test_single_conditions_come_from_the_row():
    bound = PROJECT.binding("P0_pm_no_load", "ss_cold", 2.4)
    assert (bound.row.bench, bound.corner, bound.vdd, bound.parameters) == ("loop", "ss_cold", 2.4, (("iload", "0"),))
    late = PROJECT.binding("startup_late_bias_peak", "ff_hot", 3.6)
    assert late.parameters == (("bias_late", "30u"), ("rload", "1T"))
    assert PROJECT.binding("B1_mc_vout_min", "tt").vdd == 2.4


def test_a_row_without_a_supply_runs_at_the_corners_own():
    assert PROJECT.binding("S3_noise", "tt").vdd == 3.0
    assert PROJECT.binding("S3_noise", "ss_hot", 2.4).vdd == 2.4
    with pytest.raises(SpecError, match="vdd 2.4 is not one that the row runs at \\(3\\)"):
        PROJECT.binding("S3_noise", "tt", 2.4)


def test_one_of_several_values_must_be_named():
    assert PROJECT.binding("R2_return_droop", "ss_hot", 3.6, {"delay": "10u"}).parameters == (("delay", "10u"),)
    with pytest.raises(SpecError, match="runs at delay 0.1u, 0.3u, 1u, 2u, 3u, 10u, so the binding one must be named"):
        PROJECT.binding("R2_return_droop", "ss_hot", 3.6)
    with pytest.raises(SpecError, match="runs at vdd 2.4, 3.6, so the binding one must be named"):
        PROJECT.binding("B4_droop", "ss_hot")


@pytest.mark.parametrize("vdd, named, message", [
    (3.0, {}, "vdd 3 is not one that the row runs at"),
    (2.4000001, {}, "vdd 2.4000001 is not one"),
    ("3.6", {}, "vdd must be a finite number, not '3.6'"),
    (3.6, {"vdd": 3.6}, "vdd is given on its own"),
    (3.6, {"delay": "5u"}, "delay 5u is not one that the row runs at"),
    (3.6, {"delay": 1e-5}, "delay 1e-05 is not one"),
    (3.6, {"delay": ["10u"]}, "delay \\['10u'\\] is not one"),
])
def test_condition_that_the_row_does_not_run_at_fails(vdd, named, message):
    with pytest.raises(SpecError, match=message):
        PROJECT.binding("R2_return_droop", "ss_hot", vdd, {"delay": "10u", **named})


def test_a_parameter_left_to_the_deck_only_at_its_default():
    assert PROJECT.binding("B4_droop", "ss_hot", 3.6, {"delay": "10u"}).parameters == (("delay", "10u"),)
    with pytest.raises(SpecError, match="delay 1u is not the droop deck's default 10u"):
        PROJECT.binding("B4_droop", "ss_hot", 3.6, {"delay": "1u"})
    with pytest.raises(SpecError, match="iload is neither a condition of the row nor a parameter with a default"):
        PROJECT.binding("B4_droop", "ss_hot", 3.6, {"iload": "5m"})
    assert PROJECT.binding("U1_startup", "tt", 2.4, {"rload": 360}).parameters == (("rload", 360),)


def test_deck_defaults_leave_expressions_out():
    assert PROJECT.defaults("startup") == {"rload": "360", "bias": "1", "bias_late": "0"}
    assert PROJECT.defaults("loop") == {}
    with pytest.raises(SpecError, match="no \\[\\[bench\\]\\] named precharge"):
        PROJECT.defaults("precharge")


def test_missing_deck_or_command_bench_fails(tmp_path):
    benches = '[[bench]]\nname = "droop"\ndeck = "benches/none.sp"\n[[bench]]\nname = "probe"\ncommand = "true"\n'
    found = spec.read(config(tmp_path, benches))
    with pytest.raises(SpecError, match="bench deck .*none.sp is missing"):
        found.defaults("droop")
    with pytest.raises(SpecError, match="bench probe runs a command"):
        found.defaults("probe")


def test_unknown_row_corner_or_held_corner_fails(tmp_path):
    with pytest.raises(SpecError, match="no row B9 in the specification"):
        PROJECT.binding("B9", "tt")
    with pytest.raises(CornerError, match="unknown corner 'xx_cold'"):
        PROJECT.binding("S3_noise", "xx_cold")
    held = spec.read(config(tmp_path, ROW.format(name="A", at="{}") + 'corners = ["tt"]\n'))
    assert held.binding("A", "tt").vdd == 3.0
    with pytest.raises(SpecError, match="A at ss_hot: the row is held to tt only"):
        held.binding("A", "ss_hot")


def test_a_temperature_condition_fails(tmp_path):
    found = spec.read(config(tmp_path, ROW.format(name="A", at="{temp = [-40, 125]}")))
    with pytest.raises(SpecError, match="a temperature condition moves the corner"):
        found.binding("A", "tt", 3.0, {"temp": -40})
