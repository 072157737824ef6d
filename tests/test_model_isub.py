import numpy as np
import pytest

from laddroopsizer import corners, netlist, spice
from laddroopsizer.block import starting_design
from laddroopsizer.designs import default
from laddroopsizer.model import ngspice
from laddroopsizer.spice import SpiceError

SPAN = (0.02, 0.001)  # V either side of the operating point, V per step
AGREEMENT = 0.01  # relative, probe against the lone device's sweep


def probe_values(label, polarity, device_current=1e-6, copy_current=1e-6, isub=None):
    """Printed values of one device's probes, with isub of each copy."""
    isub = isub or {"centre": 5e-9, "drain_up": 6e-9, "drain_down": 4e-9, "gate_up": 7e-9, "gate_down": 3e-9}
    values = {ngspice.vector("op", label, "1", "id"): device_current}
    for probe in ngspice.PROBES:
        values[ngspice.vector("op", label, probe, "id")] = copy_current
        values[ngspice.vector("op", label, probe, "isub")] = isub[probe]
    return values


def device_values(label, count, **changes):
    values = {
        ngspice.vector("op", label, str(index), parameter): 1e-6 if parameter in ("id", "gm", "gds") else 0.0
        for index in range(1, count + 1) for parameter in ngspice.MOSFET_PARAMETERS
    }
    values.update(changes)
    return values


# TERMINALS

def test_terminals_are_those_of_the_netlist():
    ldo = default()
    assert ldo.ota.tracking is not None
    lines = [line.split() for text in netlist.views(ldo).values() for line in text.splitlines()]
    found = {}
    for words in lines:
        for label in ngspice.TERMINALS:
            if words[0] in (f"X{label}", f"X{label}_1"):
                found[label] = tuple(words[1:5])
    assert found == ngspice.TERMINALS


def test_every_device_has_its_probes():
    ldo = starting_design()
    text = "\n".join(ngspice.probe_lines(ldo))
    for label in ngspice.mosfets(ldo):
        for probe in ngspice.PROBES:
            assert f"Xprobe_{label.lower()}_{probe} " in text
    assert "Bprobe_m4_drain_up probe_m4_drain_up 0 v=v(xdut.gate)+0.01" in text
    assert "Bprobe_m4_gate_down probe_m4_gate_down 0 v=v(xdut.xota.d1)-0.01" in text
    assert "Xprobe_m4_gate_down probe_gate probe_m4_gate_down probe_vin probe_vin" in text
    assert "Xprobe_m1_centre probe_d1 probe_vfb probe_tail 0" in text


# DIFFERENCES

@pytest.mark.parametrize("polarity, sign", [("n", 1), ("p", -1)])
def test_differences_take_the_polarity(polarity, sign):
    isub, gm_isub, gds_isub = ngspice.substrate(probe_values("M4", polarity), "op", "M4", polarity)
    assert isub == 5e-9
    assert gm_isub == pytest.approx(sign * 4e-9 / 0.02)
    assert gds_isub == pytest.approx(sign * 2e-9 / 0.02)


def test_zero_substrate_current_gives_plus_zero():
    flat = dict.fromkeys(ngspice.PROBES, 0.0)
    _, gm_isub, gds_isub = ngspice.substrate(probe_values("M4", "p", isub=flat), "op", "M4", "p")
    assert str(gm_isub) == "0.0" and str(gds_isub) == "0.0"


@pytest.mark.parametrize("copy_current", [1.0002e-6, 0.9998e-6])
def test_probe_off_the_device_bias_fails(copy_current):
    values = probe_values("M4", "p", copy_current=copy_current)
    with pytest.raises(SpiceError, match="the probe of M4 carries .* so it is not on the device's nets"):
        ngspice.substrate(values, "op", "M4", "p")


@pytest.mark.parametrize("copy_current", [1.00009e-6, 0.99991e-6])
def test_probe_within_the_match_passes(copy_current):
    ngspice.substrate(probe_values("M4", "p", copy_current=copy_current), "op", "M4", "p")


def test_substrate_derivatives_join_gm_and_gds_only_with_the_body_on_the_source():
    substrate = (1e-9, 2e-9, 3e-9)
    m4 = ngspice.device_point(device_values("M4", 1), "op", "M4", 1, "p", substrate)
    assert (m4.gm, m4.gds) == pytest.approx((1e-6 + 2e-9, 1e-6 + 3e-9))
    assert (m4.isub, m4.gm_isub, m4.gds_isub) == pytest.approx(substrate)
    m1 = ngspice.device_point(device_values("M1", 1), "op", "M1", 1, "n", substrate)
    assert (m1.gm, m1.gds) == pytest.approx((1e-6, 1e-6))
    assert m1.gds_isub == pytest.approx(3e-9)
    mp = ngspice.device_point(device_values("MP", 4), "op", "MP", 4, "p", substrate)
    assert (mp.isub, mp.gds) == pytest.approx((4e-9, 4e-6 + 12e-9))


def test_unprobed_device_has_no_substrate_figures():
    m4 = ngspice.device_point(device_values("M4", 1), "op", "M4", 1, "p")
    assert (m4.isub, m4.gm_isub, m4.gds_isub) == (None, None, None)
    assert m4.gds == pytest.approx(1e-6)


# LONE DEVICE

def lone_slopes(ldo, corner, point, folder):
    """dIsub/dVgs and dIsub/dVds of M4 from DC sweeps of one copy on ideal sources, by a quadratic fit."""
    device = ldo.ota.mirror
    path = f"@m.x1.m{device.model.lower()}[isub]"
    span, step = SPAN
    vgs, vds = point.vgs, point.vds
    deck = "\n".join([
        "Lone M4 at the comparison's operating point",
        corners.library_header(corner),
        f"Vd d 0 dc {vds:.7g}",
        f"Vg g 0 dc {vgs:.7g}",
        *netlist.mosfet_lines("1", device, "d", "g", "0", "0"),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {path}",
        f"dc vd {vds - span:.7g} {vds + span:.7g} {step:g}",
        f"wrdata drain.txt {path}",
        f"dc vg {vgs - span:.7g} {vgs + span:.7g} {step:g}",
        f"wrdata gate.txt {path}",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, folder)
    rows = round(2 * span / step) + 1
    slopes = []
    for name, centre in (("gate", vgs), ("drain", vds)):
        voltage, isub = spice.read_table(folder / f"{name}.txt", ("v-sweep", path), rows)
        fit = np.polyfit(np.asarray(voltage) - centre, isub, 2)
        slopes.append(-fit[1])  # a PMOS, so normalised to an NMOS
    return slopes


def test_probe_matches_a_sweep_of_the_lone_device(tmp_path):
    ldo = starting_design()
    corner = corners.corner("ss_cold")
    point, _ = ngspice.small_signal(ldo, corner, 5e-3, tmp_path / "comparison")
    m4 = point.devices["M4"]
    gm_isub, gds_isub = lone_slopes(ldo, corner, m4, tmp_path / "lone")
    print(f"M4 at ss_cold: dIsub/dVgs {m4.gm_isub * 1e9:.3f} nS probed, {gm_isub * 1e9:.3f} nS swept; "
          f"dIsub/dVds {m4.gds_isub * 1e9:.3f} nS probed, {gds_isub * 1e9:.3f} nS swept")
    assert m4.gds_isub == pytest.approx(gds_isub, rel=AGREEMENT)
    assert m4.gm_isub == pytest.approx(gm_isub, rel=AGREEMENT)

    # large enough that a probe of the wrong sign or size could not pass
    assert m4.gds_isub > 0.2 * (m4.gds - m4.gds_isub)
