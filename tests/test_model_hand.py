import cmath
import math

import pytest

from laddroopsizer import corners
from laddroopsizer.block import starting_design
from laddroopsizer.model import ngspice, ours, responses

TOLERANCE = 0.05  # a factor of 2 anywhere in the formula falls well outside
CORNERS = ("tt", "ss_cold")  # impact ionisation in M4 matters only at ss_cold
SUPPLY_POINT = 1e4  # Hz, tt at 5 mA


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    ldo = starting_design()
    found = {}
    for name in CORNERS:
        point, sweep = ngspice.small_signal(
            ldo, corners.corner(name), 5e-3, tmp_path_factory.mktemp(f"hand_{name}"), supply=True,
        )
        found[name] = (ldo, point, sweep)
    return found


def hand_z11(point, mirror=1.0, divider=True, output=("M2", "M4"), substrate=True):
    """Low-frequency Z11 of our regulator from its operating point.

    A rise at VOUT raises VFB on M1, the diode side, so M4 pushes more current
    into GATE and the PMOS pass device turns down. The OTA's transconductance is
    gm1 (half from M2, half mirrored through M3 and M4) into gds2 + gds4, so the loop
    adds gm_pass * gm1 / (gds2 + gds4) * RF2 / (RF1 + RF2) to the open-loop conductance.
    gds4 includes M4's dIsub/dVds, because its body and source are both on VIN.
    """
    devices, passives = point.devices, point.passives

    def conductance(label):
        device = devices[label]
        return device.gds if substrate else device.gds - device.gds_isub

    divider_total = passives["RF1"] + passives["RF2"]
    beta = passives["RF2"] / divider_total if divider else 1.0
    ota_gain = mirror * devices["M1"].gm / sum(conductance(label) for label in output)
    loop = devices["MP"].gm * ota_gain * beta
    return 1 / (conductance("MP") + 1 / divider_total + loop)


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_formula_matches_the_model(runs, corner):
    ldo, point, _ = runs[corner]
    passives = point.passives
    parameters = ours.parameters(ldo, point, passives["RF1"], passives["RF2"], passives["CC"], passives["C_VRM"], cff=passives.get("CFF", 0.0))
    model = responses.low_frequency_z11(ours.coefficients(parameters))
    by_hand = hand_z11(point)
    print(f"{corner}: hand {by_hand * 1e3:.2f} mOhm, model -m4/m2 {model * 1e3:.2f} mOhm")
    assert model == pytest.approx(by_hand, rel=TOLERANCE)


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_formula_matches_ngspice(runs, corner):
    _, point, sweep = runs[corner]
    measured = sweep.z11[0]
    by_hand = hand_z11(point)
    devices = point.devices
    print(f"{corner}: hand {by_hand * 1e3:.2f} mOhm, ngspice at {sweep.frequencies[0]:g} Hz "
          f"{abs(measured) * 1e3:.2f} mOhm at {math.degrees(cmath.phase(measured)):+.2f} deg; "
          f"gm_pass {devices['MP'].gm * 1e3:.2f} mS, gds_pass {devices['MP'].gds * 1e3:.3f} mS, "
          f"gm1 {devices['M1'].gm * 1e6:.2f} uS, gds2 {devices['M2'].gds * 1e9:.2f} nS, "
          f"gds4 {devices['M4'].gds * 1e9:.2f} nS with dIsub/dVds {devices['M4'].gds_isub * 1e9:.2f} nS, "
          f"RF1 {point.passives['RF1'] / 1e3:.2f} kOhm, RF2 {point.passives['RF2'] / 1e3:.2f} kOhm")
    assert abs(measured) == pytest.approx(by_hand, rel=TOLERANCE)

    # resistive, so the first point lies below every pole and zero
    assert abs(math.degrees(cmath.phase(measured))) < 2


@pytest.mark.parametrize("mistake", [
    {"mirror": 0.5},  # the mirror's half left out
    {"divider": False},  # loop gain without RF2 / (RF1 + RF2)
    {"output": ("M2",)},  # M4 left off the gate node
    {"output": ("M2", "M4", "M1", "M3")},  # every OTA device on the gate node
])
def test_wrong_formulas_miss_ngspice(runs, mistake):
    _, point, sweep = runs["tt"]
    assert abs(hand_z11(point, **mistake) / abs(sweep.z11[0]) - 1) > TOLERANCE


def test_formula_without_impact_ionisation_misses_at_ss_cold(runs):
    _, point, sweep = runs["ss_cold"]
    error = hand_z11(point, substrate=False) / abs(sweep.z11[0]) - 1
    print(f"ss_cold without dIsub/dVds: {100 * error:+.1f}%")
    assert abs(error) > TOLERANCE


# SUPPLY TRANSFER

def hand_h_vdd(point, frequency, gate_follows_vin=False, peak_to_peak=2.0, miller=True):
    """H_VDD of our regulator at one frequency from the loop gain and the pass device's gds.

    The gate sits between the OTA's output conductance gds2 + gds4, the pass device's
    gate capacitance to VIN (cgs + cgb) and CC with cgd to VOUT. With VOUT held, it takes
    a share a of VIN, (gds1 + gds4 + jw C_in) / (gds2 + gds4 + jw (C_in + C_c)), so VIN
    reaches the pass device's Vsg as (1 - a) besides its gds. With VIN held, VOUT moves the
    gate by A = (gm1 RF2/(RF1 + RF2) + jw C_c) / (gds2 + gds4 + jw (C_in + C_c)), and the loop
    gain is T = gm_pass A / Y_out with Y_out = gds_pass + 1/(RF1 + RF2) + jw C_VRM:

        H_VDD = 2 (gds_pass + gm_pass (1 - a)) / (Y_out (1 + T))
    """
    devices, passives = point.devices, point.passives
    mp = devices["MP"]
    w = 2j * math.pi * frequency
    c_in = mp.cgs + mp.cgb
    c_c = passives["CC"] + mp.cgd if miller else 0.0
    divider_total = passives["RF1"] + passives["RF2"]
    beta = passives["RF2"] / divider_total
    output = devices["M2"].gds + devices["M4"].gds
    share = 1.0 if gate_follows_vin else (devices["M1"].gds + devices["M4"].gds + w * c_in) / (output + w * (c_in + c_c))
    follow = (devices["M1"].gm * beta + w * c_c) / (output + w * (c_in + c_c))
    y_out = mp.gds + 1 / divider_total + w * passives["C_VRM"]
    loop = mp.gm * follow / y_out
    return peak_to_peak * (mp.gds + mp.gm * (1 - share)) / (y_out * (1 + loop)), loop, share


def supply_point(sweep):
    index = min(range(len(sweep.frequencies)), key=lambda number: abs(sweep.frequencies[number] - SUPPLY_POINT))
    assert sweep.frequencies[index] == pytest.approx(SUPPLY_POINT, rel=1e-6)
    return index


def test_hand_supply_transfer_matches_ngspice_and_the_model(runs):
    ldo, point, sweep = runs["tt"]
    index = supply_point(sweep)
    by_hand, loop, share = hand_h_vdd(point, SUPPLY_POINT)
    passives = point.passives
    parameters = ours.parameters(ldo, point, passives["RF1"], passives["RF2"], passives["CC"], passives["C_VRM"], cff=passives.get("CFF", 0.0))
    model = responses.h_vdd(ours.coefficients(parameters), [SUPPLY_POINT])[0]
    measured = sweep.h_vdd[index]
    mp = point.devices["MP"]
    print(f"tt, 5 mA, {SUPPLY_POINT:g} Hz: |T| {abs(loop):.3f} at {math.degrees(cmath.phase(loop)):+.1f} deg, "
          f"|a| {abs(share):.4f}, gds_pass {mp.gds * 1e3:.3f} mS, |gm_pass (1 - a)| {abs(mp.gm * (1 - share)) * 1e3:.2f} mS; "
          f"|H_VDD| hand {abs(by_hand):.4f}, model {abs(model):.4f}, ngspice {abs(measured):.4f}")
    assert abs(by_hand) == pytest.approx(abs(measured), rel=TOLERANCE)
    assert abs(model) == pytest.approx(abs(by_hand), rel=TOLERANCE)


@pytest.mark.parametrize("mistake", [
    {"gate_follows_vin": True},  # only gds_pass, as at low frequency
    {"peak_to_peak": 1.0},  # the amplitude, not peak to peak
    {"miller": False},  # CC left off the gate
])
def test_wrong_supply_formulas_miss_ngspice(runs, mistake):
    _, point, sweep = runs["tt"]
    measured = abs(sweep.h_vdd[supply_point(sweep)])
    by_hand = abs(hand_h_vdd(point, SUPPLY_POINT, **mistake)[0])
    print(f"{mistake}: {by_hand:.4g} against {measured:.4g}")
    assert abs(by_hand / measured - 1) > 2 * TOLERANCE
