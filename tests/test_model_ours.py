import dataclasses
import inspect
import math

import numpy as np
import pytest

from laddroopsizer.block import TailTracking, starting_design
from laddroopsizer.devices import MimCap
from laddroopsizer.model import derive, expressions, ours, screen
from laddroopsizer.model.operating import DevicePoint, OperatingPoint
from laddroopsizer.model.responses import ModelError, h_vdd, h_vref, low_frequency_h_vref, low_frequency_z11, z11

# rough figures for the starting design at 5 mA, not from ngspice
POINT = ours.OurParameters(
    gm1=138e-6, gds1=0.10e-6, gm2=140e-6, gds2=0.11e-6, gm3=50e-6, gds3=0.15e-6, gm4=51e-6, gds4=0.16e-6,
    gm_pass=60e-3, gds_pass=0.5e-3, cgs_pass=3.9e-12, cgd_pass=1.2e-12, cgb_pass=0.2e-12, cdb_pass=2e-12,
    cc=30e-12, c_vrm=150e-12, rf1=24e3, rf2=48e3, gds_tail=0.05e-6, c_vout=0.3e-12, c_gate=0.1e-12,
)
# M1's and M2's substrate current and the couplings of GATE, VOUT and VIN, all exact in the model
COUPLED = dataclasses.replace(
    POINT, gm_isub1=0.3e-9, gds_isub1=0.1e-9, gm_isub2=2.5e-9, gds_isub2=0.9e-9,
    c_gate_vout=1.5e-12, c_gate_vin=0.18e-12, c_vout_vin=0.75e-12,
)
# the wiring of VFB, D1 and TAIL from the extracted block, which adds fast poles
OTA_WIRING = dict(c_vfb=8.3e-15, c_d1=11.1e-15, c_tail=6.7e-15)
# five CFF units, whose zero and pole near 700 kHz and 1 MHz sit among the loop's own
FEEDFORWARD = dataclasses.replace(COUPLED, cff=9e-12)
# a block without C_VRM on the schematic, where VOUT has no capacitance to VSS at all
NO_DECAP = dataclasses.replace(COUPLED, c_vrm=0.0, c_vout=0.0)
NO_DECAP_FEEDFORWARD = dataclasses.replace(FEEDFORWARD, c_vrm=0.0, c_vout=0.0)
# the OTA's device capacitances of the default design at tt and 5 mA, rounded
DEVICES = dataclasses.replace(
    FEEDFORWARD, cgs1=436e-15, cgd1=36e-15, cgb1=90e-15, csb1=93e-15, cdb1=61e-15,
    cgs2=436e-15, cgd2=35e-15, csb2=93e-15, cdb2=60e-15, cgs3=158e-15, cgb3=34e-15, cdb3=27e-15,
    cgs4=158e-15, cgd4=13e-15, cgb4=34e-15, cdb4=27e-15, cgd_tail=54e-15, cdb_tail=50e-15,
)
# the tail tracking's branch, rough figures for 20 uA in MS and a 1:1 copy, not from ngspice
TRACKING = dict(gm_track=300e-6, gds_track=2e-6)
SWEEP = np.logspace(2, 9, 701)
NODES = ("D1", "TAIL", "VFB", "GATE", "VOUT", "X", "VIN", "VREF", "VT")


def nodal(p, frequency, vin=0.0, vref=0.0, injected=0.0, node="VOUT", opened=False, test=0.0):
    """NODE from a plain nodal solve of the small-signal circuit, independent of the derivation.

    OPENED puts M1's gate on the source VT of TEST volts instead of VFB.
    """
    gate = "VT" if opened else "VFB"
    s = 2j * math.pi * frequency
    y = np.zeros((len(NODES), len(NODES)), complex)
    index = {name: number for number, name in enumerate(NODES)}

    def admittance(a, b, value):
        for node, other in ((a, b), (b, a)):
            if node:
                y[index[node], index[node]] += value
                if other:
                    y[index[node], index[other]] -= value

    def transconductance(source, sink, positive, negative, gm):
        # gm (V(positive) - V(negative)) flows from source to sink
        for node, sign in ((source, 1), (sink, -1)):
            for control, polarity in ((positive, 1), (negative, -1)):
                if node and control:
                    y[index[node], index[control]] += sign * polarity * gm

    transconductance("D1", "TAIL", gate, "TAIL", p.gm1)
    admittance("D1", "TAIL", p.gds1)
    transconductance("D1", None, gate, "TAIL", p.gm_isub1)
    transconductance("D1", None, "D1", "TAIL", p.gds_isub1)
    transconductance("GATE", "TAIL", "VREF", "TAIL", p.gm2)
    admittance("GATE", "TAIL", p.gds2)
    transconductance("GATE", None, "VREF", "TAIL", p.gm_isub2)
    transconductance("GATE", None, "GATE", "TAIL", p.gds_isub2)
    transconductance("VIN", "D1", "VIN", "D1", p.gm3)
    admittance("VIN", "D1", p.gds3)
    transconductance("VIN", "GATE", "VIN", "D1", p.gm4)
    admittance("VIN", "GATE", p.gds4)
    admittance("TAIL", None, p.gds_tail)
    transconductance("TAIL", None, "VIN", "GATE", p.gm_track)
    transconductance("TAIL", None, "VIN", None, p.gds_track)
    transconductance("VIN", "VOUT", "VIN", "GATE", p.gm_pass)
    admittance("VIN", "VOUT", p.gds_pass)
    admittance("VOUT", "VFB", 1 / p.rf1)
    admittance("VOUT", "VFB", s * p.cff)
    admittance("VFB", None, 1 / p.rf2)
    admittance("GATE", "VIN", s * (p.cgs_pass + p.cgb_pass + p.c_gate_vin))
    admittance("GATE", "VOUT", s * (p.cgd_pass + p.c_gate_vout))
    admittance("VOUT", "VIN", s * (p.cdb_pass + p.c_vout_vin))
    admittance("VOUT", None, s * (p.c_vrm + p.c_vout))
    admittance("GATE", None, s * p.c_gate)
    admittance("VFB", None, s * p.c_vfb)
    admittance("D1", None, s * p.c_d1)
    admittance("TAIL", None, s * p.c_tail)

    # OTA device capacitances, with IBIAS on VSS and M1's gate on VFB even in the opened loop
    admittance("VFB", "TAIL", s * p.cgs1)
    admittance("VFB", "D1", s * p.cgd1)
    admittance("VFB", None, s * p.cgb1)
    admittance("D1", None, s * p.cdb1)
    admittance("TAIL", None, s * (p.csb1 + p.csb2 + p.cgd_tail + p.cdb_tail))
    admittance("TAIL", "VREF", s * p.cgs2)
    admittance("GATE", "VREF", s * p.cgd2)
    admittance("GATE", None, s * p.cdb2)
    admittance("D1", "VIN", s * (p.cgs3 + p.cgb3 + p.cdb3 + p.cgs4 + p.cgb4))
    admittance("D1", "GATE", s * p.cgd4)
    admittance("GATE", "VIN", s * p.cdb4)
    if p.rz:
        admittance("VOUT", "X", 1 / p.rz)
        admittance("X", "GATE", s * p.cc)
    else:
        admittance("VOUT", "GATE", s * p.cc)
        admittance("X", None, 1.0)

    unknown = slice(0, 6)
    known = np.array([vin, vref, test])
    current = -y[unknown, 6:] @ known
    current[index["VOUT"]] += injected
    return np.linalg.solve(y[unknown, unknown], current)[index[node]]


@pytest.mark.parametrize("p, tolerance", [
    (POINT, 1e-9), (COUPLED, 1e-9), (FEEDFORWARD, 1e-9), (NO_DECAP, 1e-9), (NO_DECAP_FEEDFORWARD, 1e-9), (DEVICES, 1e-9),
    (dataclasses.replace(DEVICES, **OTA_WIRING), 1e-9), (dataclasses.replace(DEVICES, rz=20.0), 1e-9),
    (dataclasses.replace(DEVICES, c_vrm=0.0, c_vout=0.0), 1e-9), (dataclasses.replace(COUPLED, **TRACKING), 1e-9),
    (dataclasses.replace(DEVICES, **TRACKING), 1e-9),
], ids=["plain", "coupled", "feedforward", "no_decap", "no_decap_feedforward", "devices", "devices_and_wiring",
        "devices_and_rz", "devices_without_decap", "tracking", "devices_and_tracking"])
def test_coefficients_match_a_nodal_solve(p, tolerance):
    c = ours.coefficients(p)
    for frequency in SWEEP[::50]:
        assert z11(c, [frequency])[0] == pytest.approx(nodal(p, frequency, injected=1.0), rel=tolerance)
        assert h_vref(c, [frequency])[0] == pytest.approx(2 * nodal(p, frequency, vref=1.0), rel=tolerance)
        assert h_vdd(c, [frequency])[0] == pytest.approx(2 * nodal(p, frequency, vin=1.0), rel=tolerance)


def test_substrate_current_of_m2_moves_the_supply_transfer():
    # the supply reaches VOUT at low frequency only through the small imbalance that isub2 shifts
    plain, coupled = (abs(h_vdd(ours.coefficients(p), [10.0])[0]) for p in (POINT, dataclasses.replace(
        POINT, gm_isub2=COUPLED.gm_isub2, gds_isub2=COUPLED.gds_isub2)))
    assert abs(coupled / plain - 1) > 0.05


def test_ota_wiring_poles_stay_out_of_the_band():
    p = dataclasses.replace(COUPLED, **OTA_WIRING)
    assert ours.third_pole(COUPLED) == math.inf
    assert ours.third_pole(p) > 1e8

    # the divided-out poles cost under 0.1% up to a hundredth of them and under 1% up to a tenth
    c = ours.coefficients(p)
    for share, tolerance in ((100, 0.001), (10, 0.01)):
        for frequency in SWEEP[SWEEP < ours.third_pole(p) / share][::25]:
            assert z11(c, [frequency])[0] == pytest.approx(nodal(p, frequency, injected=1.0), rel=tolerance)
            assert h_vref(c, [frequency])[0] == pytest.approx(2 * nodal(p, frequency, vref=1.0), rel=tolerance)
            assert h_vdd(c, [frequency])[0] == pytest.approx(2 * nodal(p, frequency, vin=1.0), rel=tolerance)


def test_block_without_cff_keeps_the_second_order_of_kim():
    # the default design's coefficients come from a function that has no cff at all
    assert "cff" not in inspect.signature(expressions.ours).parameters
    c = ours.coefficients(COUPLED)
    assert (c.m0, c.m10, c.m11, c.m12) == (0.0, 0.0, 0.0, 0.0)
    left_out = ("cff", *ours.DEVICE_CAPACITANCES)
    terms = expressions.ours(**{name: value for name, value in dataclasses.asdict(COUPLED).items() if name not in left_out})
    assert (c.m1, c.m2, c.m3, c.m4, c.m9) == (terms["m1"], terms["m2"], terms["m3"], terms["m4"], terms["m9"])

    # the terms in m0 add exact zeros, so the responses are Kim et al.'s to the last bit
    s = 2j * math.pi * SWEEP
    kim = -(c.m3 * s + c.m4) / (s**2 + c.m1 * s + c.m2)
    assert np.array_equal(z11(c, SWEEP), kim)


def test_block_with_cff_is_kept_whole():
    # the OTA's capacitances make the denominator of fifth order, and RZ of sixth, with no pole divided out
    c = ours.coefficients(DEVICES)
    assert len(c.higher_vout) == 3 and c.higher_vout[1] != 0 and c.higher_vout[2] == 0
    assert ours.coefficients(dataclasses.replace(DEVICES, rz=20.0)).higher_vout[2] != 0
    assert c.higher_load and c.higher_supply and c.higher_reference
    assert ours.third_pole(DEVICES) == math.inf
    assert ours.third_pole(dataclasses.replace(DEVICES, **OTA_WIRING)) == math.inf


def test_device_capacitances_stay_out_of_the_second_order():
    # Kim et al.'s form, which the optimiser's screen reads, is the same with or without them
    with_devices = dataclasses.replace(COUPLED, **{name: getattr(DEVICES, name) for name in ours.DEVICE_CAPACITANCES})
    assert ours.coefficients(with_devices) == ours.coefficients(COUPLED)
    assert ours.DEVICE_CAPACITANCES == derive.DEVICE_PARAMETERS
    assert not set(derive.DEVICE_PARAMETERS) & set(inspect.signature(expressions.ours).parameters)


def test_third_order_meets_the_second_as_cff_vanishes():
    small = ours.coefficients(dataclasses.replace(COUPLED, cff=1e-20))
    plain = ours.coefficients(COUPLED)
    assert small.m0 != 0
    for response in (z11, h_vref, h_vdd):
        assert response(small, SWEEP) == pytest.approx(response(plain, SWEEP), rel=1e-6)


# LOOP GAIN

def test_loop_gain_with_the_device_capacitances_matches_a_nodal_solve():
    gains = screen.loop_gain(DEVICES, SWEEP[::50])
    for frequency, gain in zip(SWEEP[::50], gains):
        assert gain == pytest.approx(-nodal(DEVICES, frequency, node="VFB", opened=True, test=1.0), rel=1e-9)


@pytest.mark.parametrize("p", [POINT, COUPLED, FEEDFORWARD, NO_DECAP, NO_DECAP_FEEDFORWARD],
                         ids=["plain", "coupled", "feedforward", "no_decap", "no_decap_feedforward"])
def test_loop_gain_matches_a_nodal_solve_and_closes_into_z11(p):
    gains = screen.loop_gain(p, SWEEP[::50])
    for frequency, gain in zip(SWEEP[::50], gains):
        assert gain == pytest.approx(-nodal(p, frequency, node="VFB", opened=True, test=1.0), rel=1e-9)

        # M1's gate draws nothing, so the closed Z11 is the opened one over 1 + T
        closed = nodal(p, frequency, injected=1.0, opened=True) / (1 + gain)
        assert closed == pytest.approx(nodal(p, frequency, injected=1.0), rel=1e-9)


def test_loop_gain_by_hand_at_dc():
    p = POINT
    beta = p.rf2 / (p.rf1 + p.rf2)
    ota_gain = p.gm1 / (p.gds2 + p.gds4)
    pass_gain = p.gm_pass / (p.gds_pass + 1 / (p.rf1 + p.rf2))
    assert screen.loop_gain(p, [0.0])[0].real == pytest.approx(ota_gain * pass_gain * beta, rel=0.05)


def test_low_frequency_z11_by_hand():
    # closed-loop output resistance: the open-loop one over one plus the loop gain
    p = POINT
    beta = p.rf2 / (p.rf1 + p.rf2)
    ota_gain = p.gm1 / (p.gds2 + p.gds4)
    open_loop = 1 / (p.gds_pass + 1 / (p.rf1 + p.rf2))
    expected = 1 / (1 / open_loop + p.gm_pass * ota_gain * beta)
    assert low_frequency_z11(ours.coefficients(p)) == pytest.approx(expected, rel=0.05)


def test_low_frequency_h_vref_follows_the_divider():
    assert low_frequency_h_vref(ours.coefficients(POINT)) == pytest.approx(2 * (1 + 24 / 48), rel=0.01)


def test_z11_sign():
    c = ours.coefficients(POINT)
    assert c.m3 < 0 and c.m4 < 0

    # Z11 turns inductive near 1 kHz on this point, so the sign is read at 10 Hz
    assert abs(np.angle(z11(c, [10.0])[0], deg=True)) < 20
    flipped = dataclasses.replace(c, m4=-c.m4)
    assert abs(np.angle(z11(flipped, [10.0])[0], deg=True)) > 90


def test_rz_third_pole_stays_out_of_the_band():
    assert ours.third_pole(POINT) == math.inf
    p = dataclasses.replace(POINT, rz=20.0)
    assert ours.third_pole(p) > 1e9

    # dropped pole costs a few percent up to a tenth of it
    c = ours.coefficients(p)
    for frequency in SWEEP[SWEEP < ours.third_pole(p) / 10][::50]:
        assert z11(c, [frequency])[0] == pytest.approx(nodal(p, frequency, injected=1.0), rel=0.05)


def test_falling_substrate_current_is_allowed():
    p = dataclasses.replace(COUPLED, gm_isub2=-1e-10, gds_isub1=-1e-11)
    assert ours.coefficients(p).m2 > 0


@pytest.mark.parametrize("change, message", [
    ({"c_vrm": -150e-12}, "c_vrm must not be negative"),
    ({"c_d1": -1e-15}, "c_d1 must not be negative"),
    ({"gm_isub2": float("inf")}, "gm_isub2 must be a finite number"),
    ({"cgd_pass": -1e-15}, "cgd_pass must not be negative"),
    ({"rf1": 0.0}, "rf1 must be positive"),
    ({"gm_pass": 0.0}, "gm_pass must be positive"),
    ({"rz": float("nan")}, "rz must be a finite number"),
    ({"cc": None}, "cc must be a finite number"),
    ({"cff": -1e-12}, "cff must not be negative"),
    ({"cff": float("nan")}, "cff must be a finite number"),
    ({"cgs1": -1e-15}, "cgs1 must not be negative"),
    ({"cdb_tail": float("inf")}, "cdb_tail must be a finite number"),
])
def test_garbled_parameters_fail(change, message):
    with pytest.raises(ModelError, match=message):
        dataclasses.replace(POINT, **change)


# OPERATING POINT

def operating_point(**overrides):
    devices = {
        "MP": DevicePoint(id=5e-3, vgs=-1.1, vds=-1.2, gm=60e-3, gds=0.5e-3,
                          cgs=3.9e-12, cgd=1.2e-12, cgb=0.2e-12, cdb=2e-12),
        "M1": DevicePoint(id=5e-6, vgs=0.9, vds=1.0, gm=138e-6, gds=0.10e-6),
        "M2": DevicePoint(id=5e-6, vgs=0.9, vds=1.5, gm=140e-6, gds=0.11e-6),
        "M3": DevicePoint(id=5e-6, vgs=-1.0, vds=-1.0, gm=50e-6, gds=0.15e-6),
        "M4": DevicePoint(id=5e-6, vgs=-1.0, vds=-0.6, gm=51e-6, gds=0.16e-6),
        "MT": DevicePoint(id=10e-6, vgs=0.9, vds=0.3, gm=90e-6, gds=0.05e-6),
        "MB": DevicePoint(id=1e-6, vgs=0.9, vds=0.9, gm=9e-6, gds=0.01e-6),
    }
    devices.update(overrides)
    return OperatingPoint(corner="tt", load=5e-3, devices={k: v for k, v in devices.items() if v is not None})


def test_parameters_from_an_operating_point():
    p = ours.parameters(starting_design(), operating_point(), rf1=24e3, rf2=48e3, cc=30e-12, c_vrm=150e-12,
                        wiring={"c_vout": 0.3e-12, "c_gate": 0.1e-12})
    assert p == POINT


def test_parameters_take_the_probed_substrate_current_of_the_pair():
    def probed(label, gm_isub, gds_isub):
        device = operating_point().devices[label]
        return dataclasses.replace(device, isub=1e-10, gm_isub=gm_isub, gds_isub=gds_isub)

    point = operating_point(M1=probed("M1", 0.3e-9, 0.1e-9), M2=probed("M2", 2.5e-9, 0.9e-9))
    wiring = {name: getattr(COUPLED, name) for name in ours.WIRING}
    p = ours.parameters(starting_design(), point, 24e3, 48e3, 30e-12, 150e-12, wiring=wiring)
    assert p == COUPLED


def test_parameters_take_cff_on_a_block_with_one():
    ldo = dataclasses.replace(starting_design(), cff=MimCap(30, 30, units=5))
    p = ours.parameters(ldo, operating_point(), 24e3, 48e3, 30e-12, 150e-12, cff=9e-12,
                        wiring={"c_vout": 0.3e-12, "c_gate": 0.1e-12})
    assert p == dataclasses.replace(POINT, cff=9e-12)


def test_parameters_take_no_c_vrm_on_a_block_without_one():
    ldo = dataclasses.replace(starting_design(), c_vrm=None)
    p = ours.parameters(ldo, operating_point(), 24e3, 48e3, 30e-12, 0.0)
    assert p.c_vrm == 0.0
    with pytest.raises(ModelError, match="the block has no C_VRM, but c_vrm = 1.5e-10 was given"):
        ours.parameters(ldo, operating_point(), 24e3, 48e3, 30e-12, 150e-12)
    with pytest.raises(ModelError, match="the block has a C_VRM, so its capacitance must be given"):
        ours.parameters(starting_design(), operating_point(), 24e3, 48e3, 30e-12, 0.0)


def test_parameters_take_the_capacitances_of_the_ota():
    def with_capacitances(label, **values):
        return dataclasses.replace(operating_point().devices[label], **values)

    point = operating_point(
        M1=with_capacitances("M1", cgs=436e-15, cgd=36e-15, cgb=90e-15, csb=93e-15, cdb=61e-15),
        M2=with_capacitances("M2", cgs=436e-15, cgd=35e-15, cgb=90e-15, csb=93e-15, cdb=60e-15),
        M3=with_capacitances("M3", cgs=158e-15, cgd=13e-15, cgb=34e-15, cdb=27e-15),
        M4=with_capacitances("M4", cgs=158e-15, cgd=13e-15, cgb=34e-15, cdb=27e-15),
        MT=with_capacitances("MT", cgs=232e-15, cgd=54e-15, cgb=46e-15, csb=63e-15, cdb=50e-15),
    )
    ldo = dataclasses.replace(starting_design(), cff=MimCap(30, 30, units=5))
    wiring = {name: getattr(COUPLED, name) for name in ours.WIRING}
    p = ours.parameters(ldo, point, 24e3, 48e3, 30e-12, 150e-12, wiring=wiring, cff=9e-12)
    assert p == dataclasses.replace(DEVICES, gm_isub1=0.0, gds_isub1=0.0, gm_isub2=0.0, gds_isub2=0.0)


def with_tracking(ldo):
    sense = dataclasses.replace(ldo.pass_device, w=20, nf=1, mult=1)
    diode = dataclasses.replace(ldo.ota.bias, w=10)
    tracking = TailTracking(sense=sense, diode=diode, mirror=diode)
    return dataclasses.replace(ldo, ota=dataclasses.replace(ldo.ota, tracking=tracking))


def test_parameters_take_the_tail_tracking():
    point = operating_point(
        MS=DevicePoint(id=20e-6, vgs=-1.1, vds=-1.5, gm=300e-6, gds=2e-6),
        MSD=DevicePoint(id=20e-6, vgs=0.9, vds=0.9, gm=200e-6, gds=0.1e-6),
        MSM=DevicePoint(id=20e-6, vgs=0.9, vds=0.3, gm=100e-6, gds=0.04e-6),
    )
    p = ours.parameters(with_tracking(starting_design()), point, 24e3, 48e3, 30e-12, 150e-12,
                        wiring={"c_vout": 0.3e-12, "c_gate": 0.1e-12})
    assert p == dataclasses.replace(POINT, gm_track=150e-6, gds_track=1e-6, gds_tail=0.09e-6)
    assert ours.parameters(starting_design(), point, 24e3, 48e3, 30e-12, 150e-12).gm_track == 0


def test_tail_tracking_without_its_operating_point_fails():
    with pytest.raises(ModelError, match="lacks MS, MSD, MSM"):
        ours.parameters(with_tracking(starting_design()), operating_point(), 24e3, 48e3, 30e-12, 150e-12)


def test_unknown_wiring_fails():
    with pytest.raises(ModelError, match="c_sense is not a wiring capacitance of the model"):
        ours.parameters(starting_design(), operating_point(), 24e3, 48e3, 30e-12, 150e-12, wiring={"c_sense": 1e-15})


def test_missing_device_fails():
    with pytest.raises(ModelError, match="lacks M4"):
        ours.parameters(starting_design(), operating_point(M4=None), 24e3, 48e3, 30e-12, 150e-12)


def test_rz_on_a_block_without_one_fails():
    with pytest.raises(ModelError, match="no RZ"):
        ours.parameters(starting_design(), operating_point(), 24e3, 48e3, 30e-12, 150e-12, rz=50.0)


def test_negative_device_capacitance_fails():
    point = operating_point(MP=DevicePoint(id=5e-3, vgs=-1.1, vds=-1.2, gm=60e-3, gds=0.5e-3,
                                           cgs=3.9e-12, cgd=-1.2e-12, cgb=0.2e-12, cdb=2e-12))
    with pytest.raises(ModelError, match="cgd_pass must not be negative"):
        ours.parameters(starting_design(), point, 24e3, 48e3, 30e-12, 150e-12)
