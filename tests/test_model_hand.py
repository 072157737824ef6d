import cmath
import math

import pytest

from laddroopsizer import corners
from laddroopsizer.block import starting_design
from laddroopsizer.model import ngspice, ours, responses

TOLERANCE = 0.05  # a factor of 2 anywhere in the formula falls well outside


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    ldo = starting_design()
    point, sweep = ngspice.small_signal(ldo, corners.corner("tt"), 5e-3, tmp_path_factory.mktemp("hand"))
    return ldo, point, sweep


def hand_z11(point, mirror=1.0, divider=True, output=("M2", "M4")):
    """Low-frequency Z11 of our regulator from its operating point.

    A rise at VOUT raises VFB on M1, the diode side, so M4 pushes more current
    into GATE and the PMOS pass device turns down. The OTA's transconductance is
    gm1 (half from M2, half mirrored through M3 and M4) into gds2 + gds4, so the loop
    adds gm_pass * gm1 / (gds2 + gds4) * RF2 / (RF1 + RF2) to the open-loop conductance.
    """
    devices, passives = point.devices, point.passives
    divider_total = passives["RF1"] + passives["RF2"]
    beta = passives["RF2"] / divider_total if divider else 1.0
    ota_gain = mirror * devices["M1"].gm / sum(devices[label].gds for label in output)
    loop = devices["MP"].gm * ota_gain * beta
    return 1 / (devices["MP"].gds + 1 / divider_total + loop)


def test_hand_formula_matches_the_model(run):
    ldo, point, _ = run
    passives = point.passives
    parameters = ours.parameters(ldo, point, passives["RF1"], passives["RF2"], passives["CC"], passives["C_VRM"])
    model = responses.low_frequency_z11(ours.coefficients(parameters))
    by_hand = hand_z11(point)
    print(f"hand {by_hand * 1e3:.2f} mOhm, model -m4/m2 {model * 1e3:.2f} mOhm")
    assert model == pytest.approx(by_hand, rel=TOLERANCE)


def test_hand_formula_matches_ngspice(run):
    _, point, sweep = run
    measured = sweep.z11[0]
    by_hand = hand_z11(point)
    print(f"hand {by_hand * 1e3:.2f} mOhm, ngspice at {sweep.frequencies[0]:g} Hz {abs(measured) * 1e3:.2f} mOhm "
          f"at {math.degrees(cmath.phase(measured)):+.2f} deg")
    assert abs(measured) == pytest.approx(by_hand, rel=TOLERANCE)

    # resistive, so the first point lies below every pole and zero
    assert abs(math.degrees(cmath.phase(measured))) < 2


@pytest.mark.parametrize("mistake", [
    {"mirror": 0.5},  # the mirror's half left out
    {"divider": False},  # loop gain without RF2 / (RF1 + RF2)
    {"output": ("M2",)},  # M4 left off the gate node
    {"output": ("M2", "M4", "M1", "M3")},  # every OTA device on the gate node
])
def test_wrong_formulas_miss_ngspice(run, mistake):
    _, point, sweep = run
    assert abs(hand_z11(point, **mistake) / abs(sweep.z11[0]) - 1) > TOLERANCE

