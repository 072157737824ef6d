import subprocess
import warnings
from pathlib import Path

import numpy as np
import pytest

from laddroopsizer import pending
from laddroopsizer.designs import default
from laddroopsizer.model import compare, ngspice, ours, responses, wiring

ROOT = Path(__file__).resolve().parent.parent
QUANTITIES = (
    "resonance", "z11_magnitude", "z11_phase", "h_vref_magnitude", "h_vref_low_frequency", "h_vdd_magnitude",
)
FINE = np.logspace(3, 8, 5001)  # Hz, 1000 points per decade for the model alone
GROUPS = {  # the wiring taken one group at a time
    "VOUT to VSS": ("c_vout",),
    "GATE to VOUT": ("c_gate_vout",),
    "GATE to VSS and VIN": ("c_gate", "c_gate_vin"),
    "VOUT to VIN": ("c_vout_vin",),
    "VFB, D1 and TAIL": ("c_vfb", "c_d1", "c_tail"),
}


@pytest.fixture(scope="module")
def netlist():
    """A fresh flat netlist of the block from the built GDS, the one the sign-off simulates."""
    result = subprocess.run(
        ["signoff", "extract", "signoff/ldo18.toml", "ldo18"], cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / wiring.EXTRACTED


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("extracted")


@pytest.fixture(scope="module")
def results(netlist, folder):
    ldo = default()
    found = {}
    for name in compare.CORNERS:
        for load in compare.LOADS:
            schematic, _ = compare.run_corner(ldo, name, folder, load)
            found[name, load] = (schematic, *compare.run_extracted(ldo, name, folder, load, netlist, schematic))
    return found


@pytest.mark.parametrize("load", compare.LOADS, ids=compare.load_label)
@pytest.mark.parametrize("corner", compare.CORNERS)
@pytest.mark.parametrize("quantity", QUANTITIES)
def test_model_item(results, corner, load, quantity):
    _, _, _, items = results[corner, load]
    item = next(item for item in items if item.key == compare.key(corner, quantity, "extracted", load))
    print("\n".join(compare.item_lines(item)))
    verdict = pending.judge(item.key, item.passed, item.figure, pending.read())
    if verdict == "listed miss":
        warnings.warn(f"{item.key} misses, listed in signoff/pending: {item.figure}")


@pytest.mark.parametrize("corner", compare.CORNERS)
def test_extracted_point_regulates_like_the_schematic(results, corner):
    schematic, point, found, _ = results[corner, compare.LOAD]
    print("\n".join(compare.extracted_lines(point, found)))
    assert point.nodes["VOUT"] == pytest.approx(schematic.nodes["VOUT"], abs=1e-3)
    assert point.passives["RF1"] == pytest.approx(schematic.passives["RF1"], rel=0.01)
    assert point.passives["CC"] == pytest.approx(schematic.passives["CC"], rel=0.01)


def test_wiring_reaches_every_model_branch(netlist):
    found = wiring.wiring(netlist)
    print(", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in found.values.items()))
    assert set(found.values) == set(ours.WIRING)
    assert all(value > 0 for value in found.values.values())


@pytest.mark.parametrize("corner", compare.CORNERS)
def test_wiring_brings_the_model_to_the_extracted_netlist(results, corner):
    # without it the model sits about 0.5 dB below ngspice where |Z11| rises with CC, from 1 to 100 kHz
    ldo = default()
    schematic, _, _, items = results[corner, compare.LOAD]
    with_wiring = next(item for item in items if item.key.endswith(":z11_magnitude"))
    frequencies = [row.frequency for row in with_wiring.rows]
    passives = schematic.passives
    parameters = ours.parameters(ldo, schematic, passives["RF1"], passives["RF2"], passives["CC"], passives["C_VRM"], cff=passives.get("CFF", 0.0))
    bare = responses.z11(ours.coefficients(parameters), frequencies)
    measured = [row.ngspice for row in with_wiring.rows]
    without = compare.magnitude_item("bare", "z11_ohm", frequencies, bare, measured)
    print(f"{corner}: with wiring {with_wiring.figure}; without {without.figure}")
    # read both where the bare model is furthest off, since with CFF the rest of the error lies at a few MHz
    index = max(range(len(without.rows)), key=lambda at: abs(without.rows[at].difference))
    there = abs(with_wiring.rows[index].difference)
    print(f"{corner}: at {frequencies[index]:.4g} Hz {without.rows[index].difference:+.2f} dB bare, "
          f"{with_wiring.rows[index].difference:+.2f} dB with the wiring")
    bare = abs(without.rows[index].difference)
    key = f"own:model:{corner}:extracted:wiring_gain"
    figure = f"{bare:.2f} dB bare against {there:.2f} dB with the wiring at {frequencies[index]:.4g} Hz, {bare / there:.1f} times (at least 4)"
    verdict = pending.judge(key, bare > 4 * there, figure, pending.read())
    print(f"{key}: {verdict}: {figure}")


@pytest.mark.parametrize("corner", compare.CORNERS)
def test_what_the_extraction_moves(results, folder, corner):
    """The resonance and the peak of |Z11|, from ngspice on both netlists and from the model with each group of wiring."""
    ldo = default()
    lines = []
    for load in compare.LOADS:
        schematic, point, found, _ = results[corner, load]
        label = f"{corner}_{compare.load_label(load)}"
        measured = {}
        for netlist, run in (("schematic", label), ("extracted", f"{label}_extracted")):
            sweep = ngspice.read_sweep(folder / run)
            measured[netlist] = (compare.peak(sweep.frequencies, sweep.z11), max(abs(value) for value in sweep.z11))
        (schematic_hz, schematic_ohm), (extracted_hz, extracted_ohm) = measured.values()
        lines.append(
            f"{corner} {compare.load_label(load)}: ngspice peak {schematic_hz:.4g} Hz, {schematic_ohm:.4g} Ohm on the "
            f"schematic, {extracted_hz:.4g} Hz, {extracted_ohm:.4g} Ohm on the extracted netlist "
            f"({20 * np.log10(extracted_ohm / schematic_ohm):+.3f} dB)"
        )
        shares = {}
        for name, fields in {"none": (), **GROUPS, "all": tuple(found.values)}.items():
            model = compare.model_response(
                ldo, schematic, FINE, point.passives, {field: found.values[field] for field in fields},
            )
            shares[name] = (model.resonance, float(np.abs(model.z11).max()))
        base, top = shares["none"]
        lines.append(
            f"  model on 1000 points per decade, {base:.4g} Hz and {top:.4g} Ohm without wiring; "
            + ", ".join(f"{name} {100 * (hertz / base - 1):+.1f}% and {20 * np.log10(ohm / top):+.3f} dB"
                        for name, (hertz, ohm) in shares.items() if name != "none")
        )

        # every group of wiring adds capacitance, so none raises the resonance
        assert all(hertz <= base for hertz, _ in shares.values())
        assert extracted_hz <= schematic_hz
    print("\n".join(lines))


@pytest.mark.parametrize("load", compare.LOADS, ids=compare.load_label)
@pytest.mark.parametrize("corner", compare.CORNERS)
def test_z11_is_resistive_at_the_first_point(results, corner, load):
    # a current injected into VOUT reads near 0 deg, where one drawn out of it would read near 180 deg
    phase = next(item for item in results[corner, load][3] if item.key.endswith(":z11_phase"))
    first = phase.rows[0]
    print(f"{corner} {compare.load_label(load)} at {first.frequency:g} Hz: model {first.model:+.2f} deg, "
          f"ngspice {first.ngspice:+.2f} deg")
    assert first.frequency == 1.0
    assert abs(first.model) < 5 and abs(first.ngspice) < 5


def test_flipped_m4_misses_on_the_extracted_netlist(results, netlist, tmp_path, monkeypatch):
    # the m4_sign fault of signoff/ldo18.toml, planted here in the model's coefficients
    coefficients = ours.coefficients

    def flipped(parameters):
        found = coefficients(parameters)
        return type(found)(**{**found.__dict__, "m4": -found.m4})

    monkeypatch.setattr(ours, "coefficients", flipped)
    schematic = results["tt", compare.LOAD][0]
    _, _, items = compare.run_extracted(default(), "tt", tmp_path, compare.LOAD, netlist, schematic)
    verdicts = {item.key.rsplit(":", 1)[1]: item.passed for item in items}
    assert not verdicts["z11_phase"]
    phase = next(item for item in items if item.key.endswith(":z11_phase"))
    assert np.isclose(abs(phase.rows[0].difference), 180, atol=5)
