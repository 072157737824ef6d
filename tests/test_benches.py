import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from laddroopsizer import benches, corners, loop, spice
from laddroopsizer.benches import BenchError
from laddroopsizer.designs import default

ROOT = Path(__file__).resolve().parent.parent
LOOP_AGREEMENT = 3.0  # deg, schematic against extracted at tt
HAND_AGREEMENT = 0.25e-6  # A, a quarter of IBIAS, so a factor of 2 in any term shows
NOISE_SHARE = 1e-6  # of the output noise power, the most that MEN may add or take


@pytest.fixture(scope="module")
def extracted():
    result = subprocess.run(["signoff", "extract", "signoff/ldo18.toml", "ldo18"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return benches.extracted_cells(default())


def at_supply(vdd):
    return replace(corners.corner("tt"), vdd=vdd)


# DECKS

def write_bench(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.sp").write_text(text)
    return folder


def test_deck_keeps_the_title_first_and_adds_the_control_lines(tmp_path):
    folder = write_bench(tmp_path / "benches", "LDO probe\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    text = benches.deck("probe", at_supply(2.4), ["cell.spice"], {"iload": "5m"}, ["print v(a)"], benches=folder)
    lines = text.splitlines()
    assert lines[0] == "LDO probe"
    assert ".param vdd=2.4" in lines and ".param iload=5m" in lines
    assert lines.index("print v(a)") == lines.index(".endc") - 1
    assert f'.include "{(Path.cwd() / "cell.spice").resolve()}"' in lines


@pytest.mark.parametrize("text, message", [
    ("* LDO probe\nR1 a 0 1k\n.end\n", "does not start with a title line"),
    ("\nR1 a 0 1k\n.end\n", "does not start with a title line"),
    ("LDO probe\n.control\nop\n.endc\n.control\n.endc\n.end\n", "has 2 .endc lines, expected one"),
])
def test_garbled_deck_fails(tmp_path, text, message):
    folder = write_bench(tmp_path / "benches", text)
    with pytest.raises(BenchError, match=message):
        benches.deck("probe", at_supply(2.4), [], control=["print v(a)"], benches=folder)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="bench deck .*nokit.sp is missing"):
        benches.deck("nokit", at_supply(2.4), [], benches=tmp_path)


def test_figure_missing_from_the_log_fails(tmp_path):
    folder = write_bench(tmp_path / "benches", 'LDO probe\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho "current = 1"\n.endc\n.end\n')
    _, figures = benches.run("probe", at_supply(2.4), [], tmp_path / "run", ["current"], benches=folder)
    assert figures == {"current": 1.0}
    with pytest.raises(BenchError, match="probe at tt: the log lacks voltage"):
        benches.run("probe", at_supply(2.4), [], tmp_path / "run", ["current", "voltage"], benches=folder)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(BenchError, match="run signoff extract"):
        benches.extracted_cells(default(), tmp_path)


# NOISE READER

NOISE_LOG = """onoise_total = 1.341821e-09
onoise_total.m.xdut.xota.xm1.msky130_fd_pr__nfet_g5v0d10v5 = 5.513892e-10
onoise_total.m.xdut.xota.xm1.msky130_fd_pr__nfet_g5v0d10v5.id = 5.0e-10
onoise_total.m.xdut.xota.xmen.msky130_fd_pr__nfet_g5v0d10v5 = -1.195188e-22
onoise_total_r.xdut.xdivider.xrf1_1.rend1_thermal = 1.202962e-13
vn_uvrms = 36.6
"""


def test_noise_contributions_read_every_generator():
    found = benches.noise_contributions(NOISE_LOG)
    assert found == {
        "m.xdut.xota.xm1.msky130_fd_pr__nfet_g5v0d10v5": 5.513892e-10,
        "m.xdut.xota.xm1.msky130_fd_pr__nfet_g5v0d10v5.id": 5.0e-10,
        "m.xdut.xota.xmen.msky130_fd_pr__nfet_g5v0d10v5": -1.195188e-22,
        "r.xdut.xdivider.xrf1_1.rend1_thermal": 1.202962e-13,
    }
    assert benches.device_noise(found, "M.xdut.xota.xmen.msky130_fd_pr__nfet_g5v0d10v5") == -1.195188e-22


@pytest.mark.parametrize("log, message", [
    ("onoise_total = 1e-9\n", "no integrated noise of any generator"),
    (NOISE_LOG + "onoise_total.m.xdut.xota.xm1.msky130_fd_pr__nfet_g5v0d10v5 = 1e-9\n", "printed more than once"),
    (NOISE_LOG.replace("-1.195188e-22", "nan"), "is not finite"),
    (NOISE_LOG.replace("-1.195188e-22", "-1.19q"), "is not a number"),
])
def test_garbled_noise_log_fails(log, message):
    with pytest.raises(BenchError, match=message):
        benches.noise_contributions(log)


def test_noise_of_a_missing_device_fails():
    with pytest.raises(BenchError, match="no integrated noise of m.xdut.nokit"):
        benches.device_noise(benches.noise_contributions(NOISE_LOG), "m.xdut.nokit")


# HAND CHECK OF THE QUIESCENT CURRENT

def unit_resistance(resistor):
    """One res_xhigh_po unit at zero bias, from the kit's scalable equations at tt.

    The kit's temperature coefficients move a unit by under 0.01% from 25 to 27 C in ngspice,
    and its voltage coefficients by under 0.2% at 0.3 V, so both are left out.
    """
    sheet = 2000.0  # ohm per square, sw_sky130_fd_pr__res_xhigh_po_rs at tt
    length = resistor.l - 0.0592
    width = resistor.w - 0.056 - 0.0672 * max(0.69 - resistor.w, 0)  # the last term is current crowding
    head = 188.2 / (width + 1.41)
    return sheet * length / width + 2 * head


@pytest.mark.parametrize("vdd", [2.4, 3.6])
def test_quiescent_current_against_a_hand_sum(vdd, tmp_path):
    ldo = default()
    read = {"pullup": (ldo.ota.pullup.sense, "men")}
    if ldo.ota.tracking is not None:
        read["sense"] = (ldo.ota.tracking.sense, "ms")
    control = []
    for name, (device, instance) in read.items():
        control += [f"let {name}_ua = abs(@m.xdut.xota.x{instance}.m{device.model}[id]) * 1e6",
                    f'echo "{name}_ua = $&{name}_ua"']
    cells = benches.schematic_cells(ldo, tmp_path)
    names = ["iq_ua", "vout_op", *[f"{name}_ua" for name in read]]
    _, figures = benches.run("quiescent", at_supply(vdd), cells, tmp_path, names, control=control)

    # divider, tail, bias and the tracking's copy by hand, the pull-up's stack current and MS's as measured
    units = ldo.divider.upper.units + ldo.divider.lower.units
    divider = figures["vout_op"] / (units * unit_resistance(ldo.divider.upper))
    tail = ldo.tail_current
    bias = ldo.ibias
    pullup = figures["pullup_ua"] * 1e-6
    tracking = 0.0
    if ldo.ota.tracking is not None:
        # MS carries its share of the pass device's current, the divider's at no load, within a factor of 2
        sense = figures["sense_ua"] * 1e-6
        share = divider * ldo.ota.tracking.sense.total_width / ldo.pass_device.total_width
        print(f"tt {vdd} V: MS {sense * 1e6:.3f} uA read, {share * 1e6:.3f} uA as the divider's share by width")
        assert share / 2 < sense < 2 * share
        tracking = sense * (1 + ldo.ota.tracking.ratio)
    hand = divider + tail + bias + pullup + tracking
    measured = figures["iq_ua"] * 1e-6
    print(
        f"tt {vdd} V: divider {divider * 1e6:.2f} + tail {tail * 1e6:.2f} + bias {bias * 1e6:.2f} "
        f"+ pull-up {pullup * 1e6:.2f} + tracking {tracking * 1e6:.3f} = {hand * 1e6:.2f} uA by hand, "
        f"{measured * 1e6:.2f} uA measured"
    )
    assert abs(measured - hand) < HAND_AGREEMENT


# LOOP ON BOTH NETLISTS

@pytest.mark.parametrize("iload", ["0", "50u", "5m"])
@pytest.mark.parametrize("vdd", [2.4, 3.6])
def test_loop_margin_of_schematic_and_extracted_agree(vdd, iload, extracted, tmp_path):
    ldo = default()
    corner = at_supply(vdd)
    margins = {}
    for label, cells in (("schematic", benches.schematic_cells(ldo, tmp_path / "views")), ("extracted", extracted)):
        folder = tmp_path / label
        _, figures = benches.run("loop", corner, cells, folder, ["vout_op"], {"iload": iload})
        assert 1.746 <= figures["vout_op"] <= 1.854
        margin, frequency, count = loop.phase_margin(*loop.read_loop_gain(folder / loop.TABLE))
        assert count >= 1
        margins[label] = margin
        print(f"tt {vdd} V {iload}A {label}: {margin:.2f} deg at {frequency / 1e3:.1f} kHz, {count} crossing(s)")
    assert abs(margins["schematic"] - margins["extracted"]) < LOOP_AGREEMENT


# NOISE OF MEN

def men_name(cells, ldo):
    """MEN's instance in a netlist: by name in the schematic, by its nets (ENB, IBIAS) once extracted."""
    model = ldo.ota.pullup.sense.model
    if any(Path(cell).name == f"{ldo.name}_ota.spice" for cell in cells):
        return f"m.xdut.xota.xmen.m{model}"
    for line in Path(cells[0]).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[1:6] == ["xota_enb", "IBIAS", "VSS", "VSS", model]:
            return f"m.xdut.{words[0].lower()}.m{model}"
    raise AssertionError("MEN is not in the extracted netlist")


# the figure's own vector is dropped first, or print all shows it a second time
CONTRIBUTIONS = ["unlet vn_uvrms", "print all"]


@pytest.mark.parametrize("corner, netlist", [
    ("tt", "schematic"), ("ss_cold", "schematic"), ("ss_hot", "schematic"), ("ff_hot", "schematic"), ("tt", "extracted"),
])
def test_men_does_not_lower_the_output_noise(corner, netlist, extracted, tmp_path):
    ldo = default()
    cells = benches.schematic_cells(ldo, tmp_path / "views") if netlist == "schematic" else extracted
    log, figures = benches.run("noise", corners.corner(corner), cells, tmp_path, ["vout_op", "vn_uvrms"], control=CONTRIBUTIONS)
    total = spice.parse(log, ["onoise_total"])["onoise_total"]
    found = benches.noise_contributions(log)
    men = benches.device_noise(found, men_name(cells, ldo))
    negative = sum(value for value in found.values() if value < 0)
    without = total - men
    print(
        f"{corner} {netlist}: {figures['vn_uvrms']:.3f} uV rms, MEN {men:.3g} V^2 of {total:.4g} V^2, "
        f"{(without ** 0.5) * 1e6:.3f} uV rms without MEN, {negative:.3g} V^2 from negative generators"
    )
    assert figures["vn_uvrms"] == pytest.approx(total ** 0.5 * 1e6, rel=1e-4)
    assert abs(men) < NOISE_SHARE * total
    assert -negative < NOISE_SHARE * total


# PARAMETERS OVER THE DECK'S DEFAULTS

@pytest.mark.parametrize("line, parameters, expected", [
    (".param rload=360 bias=1 bias_late=0", {"rload": "1T", "bias_late": "30u"}, ".param rload=1T bias=1 bias_late=30u"),
    (".PARAM  rload = 360", {"rload": "1T"}, ".PARAM  rload = 1T"),
    (".param ramp_end={vdd*20u}", {"rload": "1T"}, ".param ramp_end={vdd*20u}"),
    (".param bias_time={bias_late > 0 ? ramp_end + bias_late : 1u}", {"bias_late": "30u"},
     ".param bias_time={bias_late > 0 ? ramp_end + bias_late : 1u}"),
    (".param delay={2*base}", {"delay": "3u"}, ".param delay=3u"),
    ("Rload vout 0 {rload}", {"rload": "1T"}, "Rload vout 0 {rload}"),
    (".param rloads=5 rload=360", {"rload": "1T"}, ".param rloads=5 rload=1T"),
])
def test_given_parameters_replace_the_decks_defaults(line, parameters, expected):
    assert benches.overridden(line, parameters) == expected


def test_deck_default_gives_way_in_the_whole_deck(tmp_path):
    (tmp_path / "probe.sp").write_text("probe\n.param rload=360 bias=1\nR1 a 0 {rload}\n.end\n")
    text = benches.deck("probe", corners.corner("tt"), [], {"rload": "1T"}, benches=tmp_path)
    assert ".param rload=1T bias=1" in text and "rload=360" not in text
