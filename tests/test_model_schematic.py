import dataclasses
import math
import warnings

import pytest

from laddroopsizer import pending
from laddroopsizer.designs import default
from laddroopsizer.model import compare, ngspice, ours, responses

QUANTITIES = (
    "resonance", "z11_magnitude", "z11_phase", "h_vref_magnitude", "h_vref_low_frequency", "h_vdd_magnitude",
)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def results(folder):
    ldo = default()
    return {
        (name, load): compare.run_corner(ldo, name, folder, load) for name in compare.CORNERS for load in compare.LOADS
    }


@pytest.mark.parametrize("load", compare.LOADS, ids=compare.load_label)
@pytest.mark.parametrize("corner", compare.CORNERS)
@pytest.mark.parametrize("quantity", QUANTITIES)
def test_model_item(results, corner, load, quantity):
    point, items = results[corner, load]
    item = next(item for item in items if item.key == compare.key(corner, quantity, load=load))
    print("\n".join(compare.item_lines(item)))
    verdict = pending.judge(item.key, item.passed, item.figure, pending.read())
    if verdict == "listed miss":
        warnings.warn(f"{item.key} misses, listed in signoff/pending: {item.figure}")


def test_passive_corners_move_the_schematic(results):
    tt, cold, hot = (results[name, compare.LOAD][0].passives for name in ("tt", "ss_cold", "ff_hot"))
    assert cold["RF1"] > tt["RF1"] > hot["RF1"]
    assert cold["CC"] > tt["CC"] > hot["CC"]
    assert cold["C_VRM"] > tt["C_VRM"] > hot["C_VRM"]


@pytest.mark.parametrize("corner", compare.CORNERS)
def test_light_load_has_the_sharper_peak(results, folder, corner):
    """At 5 mA the pass device's diode plateau flattens |Z11| around the resonance, at 50 uA it does not."""
    falls = []
    for load in compare.LOADS:
        sweep = ngspice.read_sweep(folder / f"{corner}_{compare.load_label(load)}")
        resonance = compare.peak(sweep.frequencies, sweep.z11)
        falls.append(compare.sharpness(sweep.frequencies, sweep.z11, resonance))
        print(f"{corner} {compare.load_label(load)}: peak at {resonance:.4g} Hz, {falls[-1][0]:.2f} dB down at half, "
              f"{falls[-1][1]:.2f} dB at twice")
    heavy, light = falls
    assert min(light) > 10 * max(heavy)


def test_supply_transfer_needs_the_substrate_current_of_the_pair(results, folder):
    """At ff_hot and 50 uA, M2's isub into VSS sets the small imbalance through which VIN reaches VOUT at 1 Hz."""
    ldo = default()
    point, _ = results["ff_hot", 50e-6]
    sweep = ngspice.read_sweep(folder / "ff_hot_50uA", supply=True)
    passives = point.passives
    with_isub = ours.parameters(ldo, point, passives["RF1"], passives["RF2"], passives["CC"], passives["C_VRM"], cff=passives.get("CFF", 0.0))
    without = dataclasses.replace(with_isub, gm_isub1=0.0, gds_isub1=0.0, gm_isub2=0.0, gds_isub2=0.0)
    measured = abs(sweep.h_vdd[0])
    errors = [20 * math.log10(abs(responses.h_vdd(ours.coefficients(p), [1.0])[0]) / measured) for p in (with_isub, without)]
    print(f"ff_hot 50uA, |H_VDD| at 1 Hz: ngspice {measured:.4g}, model {errors[0]:+.2f} dB with M1's and M2's isub, "
          f"{errors[1]:+.2f} dB without (M2 dIsub/dVds {point.devices['M2'].gds_isub * 1e9:.2f} nS, "
          f"dIsub/dVgs {point.devices['M2'].gm_isub * 1e9:.2f} nS)")
    assert abs(errors[0]) < 0.5
    assert abs(errors[1]) > 2 * 0.5
