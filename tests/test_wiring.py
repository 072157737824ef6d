import pytest

from laddroopsizer.magic import ExtractError
from laddroopsizer.model import ours, wiring

# every model net once, in the shape that signoff extract writes
NETLIST = """* ldo18, extracted by Magic
.subckt ldo18 VIN VOUT VSENSE VREF IBIAS VSS
X0 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 VOUT gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5
X2 VOUT gate sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 VOUT VSS 6.8p
Cw1 VOUT gate 1.5p
Cw2 VIN VOUT 0.75p
Cw3 VIN gate 0.18p
Cw4 VSS gate 0.24p
Cw5 VSENSE VSS 5f
Cw6 VSS vfb 3f
Cw7 vfb xota_d1 1.7f
Cw8 VIN xota_d1 3.3f
Cw9 VSS xota_tail 1.6f
Cw10 VREF gate 3e-15
Cw11 VIN VSS 0.4p
.ends ldo18
"""


def write(tmp_path, text):
    path = tmp_path / "ldo18.spice"
    path.write_text(text)
    return path


def test_wiring_by_model_branch(tmp_path):
    found = wiring.wiring(write(tmp_path, NETLIST))
    assert set(found.values) == set(ours.WIRING)
    expected = {
        "c_vout": 6.8e-12 + 5e-15,
        "c_gate": 0.24e-12 + 3e-15,
        "c_vfb": 3e-15 + 1.7e-15,
        "c_d1": 1.7e-15 + 3.3e-15,
        "c_tail": 1.6e-15,
        "c_gate_vout": 1.5e-12,
        "c_gate_vin": 0.18e-12,
        "c_vout_vin": 0.75e-12,
    }
    assert found.values == pytest.approx(expected)


@pytest.mark.parametrize("order", [1, -1])
def test_lumped_couplings_largest_first(tmp_path, order):
    lines = ["Cw7 vfb xota_d1 1.7f", "Cw8 VIN xota_d1 3.3f"][::order]
    text = NETLIST.replace("Cw7 vfb xota_d1 1.7f\nCw8 VIN xota_d1 3.3f\n", "\n".join(lines) + "\n")
    found = wiring.wiring(write(tmp_path, text))
    assert [(first, second) for first, second, _ in found.lumped] == [("VIN", "xota_d1"), ("vfb", "xota_d1")]


@pytest.mark.parametrize("net", ["xota_tail", "xota_d1", "vfb", "gate", "VSENSE"])
def test_missing_net_fails(tmp_path, net):
    text = "\n".join(line for line in NETLIST.splitlines() if not (line.startswith("Cw") and net in line.split()))
    with pytest.raises(ExtractError, match=f"has no capacitance on {net.lower()}"):
        wiring.wiring(write(tmp_path, text))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ExtractError, match=r"ldo18.spice:14: '1\.\.7f' is not a capacitance$"):
        wiring.wiring(write(tmp_path, NETLIST.replace("1.7f", "1..7f")))


def test_unknown_suffix_fails(tmp_path):
    with pytest.raises(ExtractError, match=r"ldo18.spice:16: '1.6x' is not a capacitance: unknown suffix 'x'"):
        wiring.wiring(write(tmp_path, NETLIST.replace("1.6f", "1.6x")))


def test_negative_value_fails(tmp_path):
    with pytest.raises(ExtractError, match="VSS to xota_tail has a negative capacitance"):
        wiring.wiring(write(tmp_path, NETLIST.replace("1.6f", "-1.6f")))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractError, match="none.spice was not written"):
        wiring.wiring(tmp_path / "none.spice")
    with pytest.raises(ExtractError, match="none.spice was not written; run signoff extract"):
        wiring.mims(tmp_path / "none.spice")


def test_mim_units_by_part(tmp_path):
    assert wiring.mims(write(tmp_path, NETLIST)) == {"CC": ["x2"], "C_VRM": ["x0", "x3"], "CFF": []}


def test_cff_units_sit_from_vfb_to_vsense(tmp_path):
    text = NETLIST.replace("X3 VOUT VSS sky130", "X3 vfb VSENSE sky130")
    assert wiring.mims(write(tmp_path, text)) == {"CC": ["x2"], "C_VRM": ["x0"], "CFF": ["x3"]}


def test_mim_on_other_nets_fails(tmp_path):
    text = NETLIST.replace("X2 VOUT gate sky130", "X2 VIN gate sky130")
    with pytest.raises(ExtractError, match="ldo18.spice:5: a MIM unit from VIN to gate is neither CC, the decap nor CFF"):
        wiring.mims(write(tmp_path, text))
