Power-noise model
=================

The sizing starts from the closed-form power-noise model of Kim et al. Each MOSFET is replaced by its piecewise-linear law around the operating point, and sympy reduces the node equations to one second-order equation in VOUT (Kim et al., equation (13)). Z11, H_VREF and H_VDD then follow from m1 to m9 as in equations (19), (25) and (27). Z11 is taken as the voltage over a current injected into VOUT, so it is resistive near 0 deg at low frequency, and H_VREF and H_VDD are peak to peak (twice VOUT over the source).

We derive the coefficients twice, from the same code in model/derive.py:

- for the paper's NMOS-follower regulator of Kim et al., Fig. 5, with RF1 as the upper resistor throughout and (m2 - w^2) as in equation (19);
- for our PMOS regulator with CC from VOUT to the pass gate, whose m1 to m9 differ from the Appendix.

The small-signal values of our circuit come from one ngspice operating point of the schematic per corner and load (gm, gds and the BSIM4 capacitances of every device, with the derivatives of the substrate current described below). The divider, CC and decap values are read back from the run of the netlist that is compared, and on the extracted netlist the wiring capacitance is added as described below.

Our node equations hold VOUT, GATE, D1, TAIL, VFB and the node between RZ and CC. RZ and the wiring on VFB, D1 and TAIL add poles far above the resonance, which are divided out before the equation is cut to second order, as described under the extracted netlist. A block with the feed-forward capacitor CFF keeps its whole transfer instead, with the capacitances of M1 to M4 and MT, as described under the feed-forward capacitor.

Where a figure of this note is the default design's at a commit before 425e8e7, it is of the default of that time, designs/optimised.toml from commit 60477ae on.

Table I example
---------------

The paper's own circuit with the values of Kim et al., Table I, gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Ours
     - Kim et al., Section IV.A
   * - resonance
     - 56.5 MHz (56.3 MHz from equation (22))
     - 56 MHz
   * - peak \|Z11\|, derivation of equations (3) to (12)
     - 28.6 Ohm
     - 36 Ohm from the model, 29 Ohm from SPICE
   * - peak \|Z11\|, Appendix as printed
     - 34.4 Ohm
     - 36 Ohm
   * - low-frequency \|Z11\|
     - 0.433 Ohm, equal to equation (21) within 2%
     -

The resonance holds. Our derivation lands on the paper's SPICE figure and not on its 36 Ohm model figure, which only the Appendix as printed comes near. The 36 Ohm is therefore not reproduced, and the miss stands in signoff/pending as own:model:table_i:z11_peak. The figures come from paper.coefficients and paper.appendix_coefficients on a sweep of 1000 points per decade at commit 95f0ec2, and tests/test_model_paper.py holds them. ``python3 -m laddroopsizer trends`` prints the same resonance.

Impact ionisation
-----------------

ngspice's BSIM4 prints gds as the channel's dId/dVds alone. The substrate current isub, which impact ionisation drives between drain and body, has derivatives of its own. ngspice stamps them into the .ac matrix but does not print them. At ss_cold and 5 mA, M4 carries 7.56 nA of isub, and its dIsub/dVds of 26.85 nS stands beside a channel gds of 64.76 nS. Without that conductance the hand formula below misses ngspice's Z11 at 1 Hz by 25%.

The comparison's deck therefore holds five copies of every schematic device. B sources hold each copy's terminals at the voltages of the device's own nets, so the copies draw nothing from the bench. Four copies have the drain or the gate moved by 10 mV either way, and the central differences of their isub give dIsub/dVds and dIsub/dVgs. The fifth must carry the device's own drain current within 0.01%, or the run fails.

- MP, M3, M4 and MT have the body on the source, so isub flows beside the channel current. Its derivatives are added to gm and gds, and the printout shows them on their own.
- M1 and M2 have the body on VSS and the source on TAIL, so their isub leaves D1 and GATE into VSS and does not return through TAIL. The model holds it as a branch of its own from each drain to VSS (gm_isub1, gds_isub1, gm_isub2 and gds_isub2 in OurParameters). The largest is M2's at ff_hot and 50 uA, a dIsub/dVds of 0.91 nS and a dIsub/dVgs of 2.52 nS, against the 84.7 nS of gds2 + gds4 on GATE.

The branch matters for H_VDD at low frequency. There VIN reaches VOUT through gds_pass and through the small imbalance of the OTA that keeps the gate from following VIN exactly, and M2's isub shifts that imbalance. At ff_hot and 50 uA the model without the branch lies 3.49 dB below ngspice's \|H_VDD\| at 1 Hz (0.000502) and 0.01 dB above it with the branch (``python3 -m pytest -s tests/test_model_schematic.py``, test_supply_transfer_needs_the_substrate_current_of_the_pair, at commit 4a292b0).

tests/test_model_isub.py checks the probes at one point by a second way. It sweeps a lone M4 on ideal sources by 20 mV either side of its ss_cold operating point and takes the slope of a quadratic fit:

.. list-table::
   :header-rows: 1

   * - M4 at ss_cold, 5 mA
     - Probe copies
     - Lone device, DC sweep
   * - dIsub/dVds
     - 26.849 nS
     - 26.831 nS
   * - dIsub/dVgs
     - 83.854 nS
     - 83.687 nS

The test holds the two to 1%. The figures were printed by ``python3 -m pytest -s tests/test_model_isub.py`` at commit ee9f2dd.

Comparison with ngspice
-----------------------

``python3 -m laddroopsizer compare`` runs ngspice .ac (1 Hz to 1 GHz, 40 points per decade) on the schematic and on the extracted netlist at tt, ss_cold and ff_hot, at 5 mA and at 50 uA, and compares the model with each run. It judges six items for each netlist, corner and load:

.. list-table::
   :header-rows: 1

   * - Item
     - Limit
   * - resonance
     - the model's \|Z11\| peak within 25% of ngspice's, each read between sweep points
   * - z11_magnitude, h_vref_magnitude, h_vdd_magnitude
     - within 3 dB at every sweep point from 1 Hz to half of ngspice's resonance
   * - z11_phase
     - within 20 deg over the same points
   * - h_vref_low_frequency
     - model and ngspice at 1 Hz within 1% of 2 (1 + RF1/RF2) of the netlist's own divider

The keys are own:model:CORNER:NETLIST:ITEM at 5 mA and own:model:CORNER:NETLIST:50uA:ITEM at 50 uA, with NETLIST schematic or extracted. ``compare --design FILE`` runs another design point and keys its items own:model:NAME:CORNER:..., with NAME the file's stem. It compares the schematic only, unless ``--extracted`` names that design's flat netlist. Every point of the band is printed with the model's and ngspice's values, and a miss is judged against signoff/pending like any own item. pytest judges the same items in tests/test_model_schematic.py and tests/test_model_extracted.py. Every item of the default design passes, 72 of 72, in ``python3 -m laddroopsizer compare`` at commit 108562a.

Each peak is the vertex of a parabola through the highest sweep point and its two neighbours, in log frequency and dB, with the model evaluated on a grid ten times finer than ngspice's. On ngspice this agrees with a 400-a-decade sweep within 0.1%, where the highest point alone was up to 2.7% off. The resonance item also prints where the Z11 phase falls through zero for both, the crossing nearest the peak. A parallel resonance has its zero phase at the resonance, and a flat top does not blur it. A missing crossing is printed as such and is not judged, and a peak at either end of the sweep fails.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Netlist
     - Peak, model and ngspice
     - Zero phase, model and ngspice
   * - tt
     - 5 mA
     - schematic
     - 15.16 and 15.09 MHz, +0.5%
     - 13.88 and 13.87 MHz
   * - tt
     - 5 mA
     - extracted
     - 13.57 and 13.65 MHz, -0.6%
     - 12.64 and 12.83 MHz
   * - tt
     - 50 uA
     - schematic
     - 2.259 and 2.248 MHz, +0.5%
     - 2.030 and 2.031 MHz
   * - tt
     - 50 uA
     - extracted
     - 2.025 and 2.076 MHz, -2.5%
     - 1.854 and 1.885 MHz
   * - ss_cold
     - 5 mA
     - schematic
     - 16.07 and 15.99 MHz, +0.5%
     - 15.12 and 15.09 MHz
   * - ss_cold
     - 5 mA
     - extracted
     - 14.56 and 14.52 MHz, +0.3%
     - 13.88 and 13.97 MHz
   * - ss_cold
     - 50 uA
     - schematic
     - 2.583 and 2.567 MHz, +0.6%
     - 2.355 and 2.350 MHz
   * - ss_cold
     - 50 uA
     - extracted
     - 2.347 and 2.377 MHz, -1.3%
     - 2.163 and 2.181 MHz
   * - ff_hot
     - 5 mA
     - schematic
     - 14.10 and 14.01 MHz, +0.7%
     - 12.31 and 12.32 MHz
   * - ff_hot
     - 5 mA
     - extracted
     - 12.42 and 12.62 MHz, -1.5%
     - 11.10 and 11.37 MHz
   * - ff_hot
     - 50 uA
     - schematic
     - 1.833 and 1.834 MHz, -0.1%
     - 1.674 and 1.681 MHz
   * - ff_hot
     - 50 uA
     - extracted
     - 1.632 and 1.688 MHz, -3.3%
     - 1.526 and 1.557 MHz

Our Z11 has no sharp peak at 5 mA. Above the loop bandwidth the gate follows VOUT through CC, so the pass device looks like a diode of 1/(k gm_pass), and that plateau lasts until the decap takes over. On the default design ngspice's \|Z11\| lies only about 0.1 dB below its top at half and at twice its frequency. Until commit bef4e6a the model's peak sat 16 to 22% above ngspice's at 5 mA on the schematic, and its zero phase 8% above. The model left out the capacitances of M1 to M4 and MT. M1's gate capacitance of about 0.44 pF sits on VFB beside CFF's 3.6 pF, and the mirror's gate capacitance loads D1. With CFF their poles lie near the plateau, where they tilt \|Z11\| by a few hundredths of a dB an octave, and on a top that is flat within 0.1 dB over an octave that tilt moves the peak by about a fifth. The model now takes those capacitances from the operating point. A cut at the third order cannot hold their poles (it put the peak 50 to 54% low), so a block with CFF keeps its whole transfer, a fifth-order denominator without RZ, and a block without CFF keeps the second order of Kim et al. ``python3 studies/model/ota_capacitances.py`` at commit bef4e6a gives the figures of this paragraph:

.. list-table::
   :header-rows: 1

   * - Reading, against ngspice at 5 mA on the schematic
     - tt
     - ss_cold
     - ff_hot
   * - model without the OTA's capacitances, peak
     - +19.1%
     - +16.2%
     - +22.1%
   * - the same, zero phase
     - +8.1%
     - +7.7%
     - +8.5%
   * - model with them, peak
     - +0.5%
     - +0.5%
     - +0.7%
   * - the same, zero phase
     - +0.1%
     - +0.2%
     - -0.1%
   * - with them, cut at the third order, peak
     - -53.2%
     - -50.6%
     - -54.3%

tests/test_compare.py holds the peak reader on a plateau whose highest point lies 2.7% off the peak, the zero phase just before, at and just after a grid point, a curve without a crossing, the nearest crossing and the largest point picked in both orders, and an empty, mismatched, unsorted or NaN input, which fails. tests/test_model_ours.py holds the whole model to a nodal solve within 1e-9, with the device capacitances, the wiring, RZ and no C_VRM.

Sign checks
~~~~~~~~~~~

A comparison of magnitudes alone cannot see a flipped m4, so the phase of Z11 is judged too (finding 9 of the design review). ``tests/test_compare.py::test_flipped_m4_fails_only_on_the_phase`` holds the phase item on a stub response. tests/test_model_schematic.py and tests/test_model_extracted.py judge ``own:model:CORNER:schematic:z11_phase`` and ``own:model:CORNER:extracted:z11_phase`` at tt, ss_cold and ff_hot, at 5 mA and 50 uA, and ``tests/test_model_extracted.py::test_flipped_m4_misses_on_the_extracted_netlist`` flips m4 on the extracted run at tt, which then reads about 180 deg off at 1 Hz. In ``signoff run`` the faults m4_sign and m4_sign_extracted apply tests/faults/m4_sign.patch and must print ``own:model:tt:schematic:z11_phase: MISS`` and ``own:model:tt:extracted:z11_phase: MISS``.

Kim et al. draw IL out of VOUT, so a model with the paper's sign sits near 180 deg where ngspice, injecting current, reads a few degrees (finding 10). Z11 is therefore taken as the voltage over a current injected into VOUT. ``tests/test_model_paper.py::test_z11_sign`` holds the Table I example within 20 deg at 1 kHz and more than 90 deg off with m4 flipped, ``tests/test_model_ours.py::test_z11_sign`` reads our circuit at the tt point at 10 Hz, and ``tests/test_model_extracted.py::test_z11_is_resistive_at_the_first_point`` holds model and ngspice within 5 deg of 0 at 1 Hz on the extracted netlist at every corner and both loads.

Feed-forward capacitor
----------------------

A block may carry CFF, MIM units from VSENSE to VFB across RF1, with VFB on the top plate. The known point, designs/known_point.toml, has five. The model adds s CFF (VOUT - VFB) to the VFB node and takes the same current out of VOUT. The kit's cap_mim_m3_1 model is the plate capacitance in series with the met3 and via3 resistance, with no capacitance from the bottom plate to the substrate, so nothing is added to VSENSE on the schematic. CFF is read back from the run like CC and C_VRM, and on an extracted netlist its units are found by their nets (vfb to VSENSE) and counted against the design.

At the known point CFF's zero, 1/(2 pi RF1 CFF), lies at 657 kHz and the pole of VFB at 985 kHz at tt, right among the loop's own poles. Kim et al.'s cut after s^2 divides out the fastest pole, which at 5 mA is the output pole and not CFF's. A trial of that cut on the known point missed the comparison's resonance, magnitude and phase items at tt. The trial was made in a copy that was not committed, so its figures are not given here.

A block with CFF therefore keeps its whole transfer, and takes the capacitances of M1 to M4 and MT from the operating point as well (Comparison with ngspice). Without RZ its denominator is of fifth order. m0 and m10 to m12 hold the third-order terms::

    m0 VOUT''' + VOUT'' + m1 VOUT' + m2 VOUT = m10 IL'' + m3 IL' + m4 IL + m11 VDD''' + m5 VDD'' + m6 VDD' + m7 VDD + m12 VREF'' + m8 VREF' + m9 VREF

and responses.Coefficients carries the powers above it. Kim et al.'s divider current VOUT/(RF1 + RF2) is replaced by (VOUT - VFB)/RF1, since VFB no longer follows the divider. A block without CFF keeps the second-order function of Kim et al., generated from the same equations with CFF and the OTA's capacitances left out, and its coefficients are those of the commits before bef4e6a. Until that commit a block with CFF was cut after s^3, which left the known point's peak 5.9 to 12.2% and the default design's 16 to 22% above ngspice's at 5 mA.

``python3 -m laddroopsizer compare --design designs/known_point.toml`` at commit bef4e6a judged all 36 items of the known point's schematic, and all passed, with the resonance within 0.5%. tests/test_model_known_point.py judges the same items, and tests/test_model_ours.py holds the whole model to a nodal solve within 1e-9.

Tail tracking
-------------

The tail tracking (doc/tail_tracking.rst) adds one current to the TAIL node, gm_track (VIN - GATE) + gds_track VIN, which TAIL sinks. gm_track and gds_track are MS's gm and gds times gm(MSM)/gm(MSD) from the operating point, and MSM's gds joins MT's. TAIL has no capacitance of its own on the schematic, so the second order of Kim et al. stays exact for a block without CFF, and tests/test_model_ours.py holds both orders with the branch to the nodal solve within 1e-9. A block without tracking takes both as zero.

The branch matters at low frequency, where it raises the loop gain. Without it, ``python3 -m laddroopsizer compare --design designs/crossings_probe.toml`` at commit b490219 put the model's \|Z11\| 6.3 to 7.1 dB above ngspice's at every corner, and with it ``python3 -m laddroopsizer compare`` at commit 108562a passes all 72 items of the default design on the schematic and the extracted netlist, with the resonance within 2.6%.

Screen
------

``laddroopsizer.model.screen`` is the one screen of the project. The optimiser ranks its candidates with it (doc/optimiser.rst, Model screen), and ``python3 -m laddroopsizer screen`` prints exactly its figures. It takes one ngspice run of operating points of a design, with the isub probes at each point, and returns a figure for each row that the model can give:

.. list-table::
   :header-rows: 1

   * - Row
     - Screened figure
   * - B3_phase_margin
     - the least phase margin of the model's loop gain at 50 uA and 5 mA, through loop.phase_margin as the loop bench uses it
   * - P0_pm_no_load
     - the same at 0 A
   * - B5_psrr_10k
     - -20 log \|VOUT/VIN\| at 10 kHz and 5 mA, from the model's H_VDD
   * - B4_droop
     - dVsg / k from 0.5 to 5 mA, as droop.estimate gives it
   * - R2_return_droop
     - the same estimate from 0 A to 5 mA
   * - R1_release_peak
     - VOUT at 5 mA plus that estimate, since the release starts from 5 mA
   * - B2_iq
     - the VIN current at 0 A
   * - B1_vout_min, B1_vout_max
     - the lower and the higher VOUT of 0 A and 5 mA

U1, U2 and U3 are transient rows and have no screened figure. ``python3 -m laddroopsizer screen`` at commit bc4a1b1 gives for the default design, each corner at its own supply:

.. list-table::
   :header-rows: 1

   * - Row
     - tt, 3 V
     - ss_cold, 2.4 V
     - ss_hot, 2.4 V
     - ff_hot, 3.6 V
   * - B1_vout_min (V)
     - 1.80026
     - 1.80017
     - 1.80038
     - 1.80065
   * - B1_vout_max (V)
     - 1.80222
     - 1.80196
     - 1.80385
     - 1.80408
   * - B2_iq (uA)
     - 44.96
     - 43.84
     - 45.99
     - 47.30
   * - B3_phase_margin (deg)
     - 77.17
     - 75.47
     - 76.75
     - 77.28
   * - P0_pm_no_load (deg)
     - 42.39
     - 34.20
     - 41.01
     - 48.43
   * - B4_droop (mV)
     - 163.1
     - 138.6
     - 204.5
     - 201.8
   * - R1_release_peak (V)
     - 2.156
     - 2.100
     - 2.257
     - 2.246
   * - R2_return_droop (mV)
     - 356.0
     - 299.7
     - 456.9
     - 445.3
   * - B5_psrr_10k (dB)
     - 38.17
     - 39.49
     - 36.06
     - 36.64

Against the sign-off of the extracted block (doc/optimiser.rst, Result) the screen reads B4 at ss_hot and 2.4 V 3.8% high (204.5 mV against the 196.92 mV of the extracted block in studies/finding1/README.md) and P0 at ss_cold 0.5 deg low (34.20 against 34.69 deg). R1 and R2 are the weakest figures, because dVsg/k from 0 A takes no account of how far the OTA has slewed GATE when the load returns. The search moves every figure by the offsets that it measures (doc/optimiser.rst, Model screen). tests/test_screen.py runs the bench decks on the schematic of three designs at ss_hot and 2.4 V (the default, the default without CFF, and designs/known_point_no_decap.toml) and holds each screened figure within a window that a factor of 2 leaves: B1 within 0.5 mV, B2 within 0.25 uA, B3 and P0 within 5 deg, B4, R2 and the R1 overshoot within a factor of the square root of 2, and B5 within 3 dB. It also holds that CFF moves the screened B3 and P0 by the bench's own shift.

A block with CFF is screened with its whole transfer, and a block without C_VRM is screened as it is, with no stand-in for the missing capacitor.

The loop gain is not formed from m0 to m12. They describe the closed loop only, and H_VREF would give the loop gain only if VREF and VFB reached VOUT through equal gains. At low frequency the loop gain sits in 1 - beta H_VREF(0), which the small difference between gm1 and gm2 swamps. The screen therefore opens the same node equations at M1's gate, which draws no current, and takes the return ratio -VFB/VT there. tests/test_model_ours.py holds it to a nodal solve and checks that Z11 closes as its opened value over 1 + T.

The extracted netlist
---------------------

The extracted netlist is build/extracted/ldo18.spice, which ``signoff extract signoff/ldo18.toml ldo18`` writes from the built GDS and which the sign-off simulates. ``make test`` and ``make signoff`` write it first, and tests/test_model_extracted.py writes it again before its runs. The bench is the schematic's with the flat netlist in place of the views. VSENSE reaches VOUT through a 0 V source, whose current gives RF1 and RF2. VOUT must lie in the same 1.6 to 2.0 V window as on the schematic, so a run on a dead operating point fails.

The model takes:

- the devices from the schematic's operating point at the same corner and load, since the flat netlist's transistors are renumbered (X0, X1 and so on);
- RF1, RF2, CC, C_VRM and CFF from the extracted run, with the MIM units found by their nets (VOUT to gate for CC, VOUT to VSS for the decap, vfb to VSENSE for CFF), whose counts must equal the design's;
- the wiring capacitance from the netlist's C elements.

signoff extract names inner nets after the schematic (xota/D1 becomes xota_d1), so D1 and TAIL appear as xota_d1 and xota_tail beside gate and vfb. We read them by those names, and no label was added to the layout. A capacitor from a model node to VSS, VREF, IBIAS or the OTA's enable nets is taken to VSS, because none of those carries a signal in the sweeps, and VSENSE counts as VOUT. The reader fails on a missing net, an unreadable value, an unknown suffix and a negative value (tests/test_wiring.py). ``python3 -m laddroopsizer compare`` prints at commit 4a292b0:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Wiring
     - Value
   * - c_vout
     - VOUT and VSENSE to VSS
     - 6825.7 fF
   * - c_gate_vout
     - gate to VOUT, beside CC
     - 1479.6 fF
   * - c_vout_vin
     - VOUT to VIN, beside cdb of MP
     - 749.0 fF
   * - c_gate
     - gate to VSS
     - 248.4 fF
   * - c_gate_vin
     - gate to VIN, beside cgs of MP
     - 181.4 fF
   * - c_d1
     - xota_d1 to VSS
     - 11.1 fF
   * - c_vfb
     - vfb to VSS
     - 8.3 fF
   * - c_tail
     - xota_tail to VSS
     - 6.7 fF

A coupling between two OTA nodes, or from one of them to VIN, has no branch of its own and is taken to VSS at its OTA ends. The largest is VIN to xota_d1 at 3.3 fF, and compare prints them all.

Wiring on VFB, D1 and TAIL makes those nodes dynamic, so sympy applies Cramer's rule to all six nodes and the determinant is of sixth order. For a block without CFF, before the polynomials are cut after s^2, numerator and denominator are both divided by (1 + tau s) with tau = a3/a2, the lumped time constant of the fast poles, which leaves the denominator an error of second order in it. A plain cut leaves one of first order. With it, ``python3 -m laddroopsizer compare`` at commit 8fb0bff put the model's 5 mA peak on the extracted netlist 15.9% below ngspice's at every corner, three sweep points on a plateau that is flat within 0.01 dB. The paper's circuit, and ours without RZ and that wiring, have no fast pole and are exact. tests/test_model_ours.py holds the reduced model to a nodal solve of the same circuit within 0.1% up to a hundredth of the lumped pole and within 1% up to a tenth.

Without the wiring the model lies 0.47 to 0.56 dB below ngspice's \|Z11\| on the extracted netlist near 5 kHz at 5 mA. With it the worst point is 0.05 to 0.06 dB below, near the end of the band (test_wiring_brings_the_model_to_the_extracted_netlist). Below the plateau \|Z11\| rises as the loop gain falls, and the loop gain falls with the capacitance on the gate. On the default design the same test at commit bef4e6a reads both models where the bare model is furthest off: 0.51 dB bare against 0.02 dB with the wiring at 59.57 kHz at tt (27.1 times), 0.56 against 0.11 dB at 74.99 kHz at ss_cold (4.9 times) and 0.49 against 0.05 dB at 56.23 kHz at ff_hot (9.5 times). Each is over the factor 4 that the test asks for. Before the OTA's device capacitances entered the model the wiring brought only 2.2 to 2.4 times on this design, and the items stood in signoff/pending.

The extraction moved two figures. ``python3 -m pytest -s tests/test_model_extracted.py`` (test_what_the_extraction_moves, commit 4a292b0) prints them from both ngspice runs, and from the model on 1000 points per decade with each group of wiring alone:

.. list-table::
   :header-rows: 1

   * - Figure
     - ngspice, schematic and extracted
     - Model, all wiring
     - Model, largest shares
   * - resonance at 50 uA, tt
     - 316.2 and 298.5 kHz
     - -5.2%
     - VOUT to VSS -2.1%, gate to VOUT -2.1%, gate to VSS and VIN -0.7%
   * - resonance at 50 uA, ss_cold
     - 354.8 and 335.0 kHz
     - -4.7%
     - VOUT to VSS -1.8%, gate to VOUT -2.1%, gate to VSS and VIN -0.7%
   * - resonance at 50 uA, ff_hot
     - 281.8 and 266.1 kHz
     - -5.8%
     - VOUT to VSS -2.3%, gate to VOUT -2.3%, gate to VSS and VIN -0.7%
   * - peak \|Z11\| at 5 mA, tt
     - 18.50 and 18.64 Ohm (+0.065 dB)
     - +0.062 dB
     - gate to VSS and VIN +0.107 dB, gate to VOUT -0.042 dB
   * - peak \|Z11\| at 50 uA, tt
     - 659.7 and 665.4 Ohm (+0.075 dB)
     - +0.073 dB
     - gate to VSS and VIN +0.109 dB, gate to VOUT -0.033 dB

- The resonance falls by one sweep point (5.6%) at every corner at 50 uA. The VOUT wiring adds 6.8 pF to the 149 pF of C_VRM at tt (4.6%), and the wiring from the gate to VOUT adds 1.48 pF beside CC and cgd (4.9%). Each takes about 2% off the resonance. The wiring on VFB, D1 and TAIL moves it by less than 0.1%.
- The plateau rises by 0.06 to 0.07 dB at 5 mA (18.64 Ohm at tt). It is 1/(k gm_pass), where k is the share of the gate's capacitance that goes to VOUT. The 0.43 pF from the gate to VSS and VIN lowers k, and the 1.48 pF to VOUT raises it by less. At 5 mA the model's peak also moves by 4 to 6% with the wiring on VFB, D1 and TAIL alone. That is an effect of 0.001 dB on a plateau that is flat within 0.01 dB, and the model's 5 mA resonance on the extracted netlist carries that much doubt.

Low-frequency Z11 by hand
-------------------------

A rise at VOUT raises VFB on M1, the diode side of the OTA, so M4 pushes more current into GATE and the pass device turns down. The OTA's transconductance is gm1 into gds2 + gds4, where gds4 includes M4's dIsub/dVds because its body and source are both on VIN::

    Z11(0) = 1 / (gds_pass + 1/(RF1 + RF2) + gm_pass * gm1/(gds2 + gds4) * RF2/(RF1 + RF2))

At tt and 5 mA the operating point gives gm_pass 59.05 mS, gds_pass 1.607 mS, gm1 19.10 uS, gds2 11.40 nS, gds4 60.97 nS (0.01 nS of it from isub), RF1 18.73 kOhm and RF2 37.47 kOhm. The OTA gain is 264 and the loop adds 10.39 S. At ss_cold, gds4 is 91.61 nS, of which 26.85 nS comes from isub, with gm_pass 64.58 mS, gds_pass 2.270 mS, gm1 24.43 uS, gds2 18.97 nS, RF1 21.51 kOhm and RF2 43.05 kOhm. The OTA gain falls to 221 and the loop adds 9.51 S. These figures come from one ngspice run per corner of ``python3 -m pytest -s tests/test_model_hand.py`` at commit ee9f2dd.

.. list-table::
   :header-rows: 1

   * - Source
     - Z11(0) at tt
     - Z11(0) at ss_cold
   * - hand formula
     - 96.20 mOhm
     - 105.10 mOhm
   * - model, -m4/m2
     - 96.75 mOhm (+0.6%)
     - 105.71 mOhm (+0.6%)
   * - ngspice, 1 Hz
     - 97.09 mOhm at +0.17 deg (+0.9%)
     - 106.14 mOhm at +0.12 deg (+1.0%)

tests/test_model_hand.py holds both to 5%, and shows that the usual slips (the mirror's half left out, the divider ratio left out, M4 or the diode side wrongly counted on the gate node) miss ngspice by more than that at tt. At ss_cold the formula without M4's dIsub/dVds misses ngspice by -25.0%.

Supply transfer
---------------

H_VDD is judged like \|H_VREF\|, from 1 Hz to half the resonance within 3 dB. ngspice gives, on the points that compare prints at commit 4a292b0:

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - \|H_VDD\| at 1 Hz
     - \|H_VDD\| at 10 kHz, schematic and extracted
   * - tt
     - 5 mA
     - -71.2 dB
     - -10.4 and -9.9 dB
   * - tt
     - 50 uA
     - -77.1 dB
     - -10.3 and -9.9 dB
   * - ss_cold
     - 5 mA
     - -67.5 dB
     - -11.5 and -11.0 dB
   * - ss_cold
     - 50 uA
     - -83.6 dB
     - -11.5 and -11.0 dB
   * - ff_hot
     - 5 mA
     - -68.6 dB
     - -9.1 and -8.6 dB
   * - ff_hot
     - 50 uA
     - -66.0 dB
     - -9.0 and -8.5 dB

The 1 Hz figures are the same on both netlists to 0.1 dB. At 10 kHz the extraction raises \|H_VDD\| by 0.43 to 0.53 dB, because the wiring adds about 6% to the gate's capacitance and the loop gain at 10 kHz falls by as much.

At 10 kHz the gate does not follow VIN. CC holds it to VOUT, and only the share a that the pass device's cgs and cgb bring from VIN reaches it, so VIN moves Vsg almost whole. With C_in = cgs + cgb to VIN, C_c = CC + cgd to VOUT and Y_out = gds_pass + 1/(RF1 + RF2) + jw C_VRM::

    a = (gds1 + gds4 + jw C_in) / (gds2 + gds4 + jw (C_in + C_c))
    T = gm_pass (gm1 RF2/(RF1 + RF2) + jw C_c) / ((gds2 + gds4 + jw (C_in + C_c)) Y_out)
    H_VDD = 2 (gds_pass + gm_pass (1 - a)) / (Y_out (1 + T))

T is the loop gain and (1 - a) the share of VIN on Vsg. At tt and 5 mA the loop gain is 222 at -80.0 deg and \|a\| is 0.112, so gm_pass (1 - a) carries 52.73 mS against the 1.607 mS of gds_pass. The pass device's gds is 3% of the path, and the loop gain at 10 kHz, not gds_pass, sets the supply rejection there (row B5).

.. list-table::
   :header-rows: 1

   * - Source
     - \|H_VDD\| at 10 kHz, tt, 5 mA
   * - hand formula
     - 0.3007 (-0.6%)
   * - model
     - 0.3025
   * - ngspice, schematic
     - 0.3025
   * - gds_pass alone, with the gate following VIN
     - 0.0089
   * - amplitude instead of peak to peak
     - 0.1504
   * - CC left off the gate
     - 0.00099

tests/test_model_hand.py holds the hand formula to ngspice and to the model within 5% and shows that the three slips in the table miss by more than 10%. The figures come from ``python3 -m pytest -s tests/test_model_hand.py`` at commit 4a292b0.

Droop estimate
--------------

The droop is not a small-signal figure, so it is estimated from two DC operating points and the Miller ratio k. ``python3 -m laddroopsizer droop`` at tt, commit 95f0ec2:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Vsg of MP, 0.5 mA and 5 mA
     - 0.9223 V and 1.0708 V (dVsg 148.5 mV)
   * - k, from CC 29.09 pF, Cgd 0.837 pF, Cgs 2.648 pF, Cgb 0.671 pF
     - 0.9002
   * - estimate, dVsg / k
     - 164.9 mV
   * - schematic transient, 5 ns edge
     - 159.9 mV
   * - estimate over transient
     - 1.032

Trends
------

Kim et al., Section IV, finds that more decap lowers the output noise above resonance, and that a larger pass device lowers H_VREF and raises H_VDD at high frequency. ``python3 -m laddroopsizer trends`` prints these for the paper's circuit (model only) and for ours at tt and 5 mA (model and ngspice, five schematic runs of about 0.5 s each). They gate nothing. The figures below were printed at commit 95f0ec2 with the files of this note added.

- The paper's circuit takes Table I with C_VRM at 150, 300 and 600 pF, and the pass device at 0.5, 1 and 2 times, with gm_PASS, lambda_PASS and every pass capacitance scaled together.
- Ours takes 41, 82 and 164 decap units, and 2, 4 and 8 pass instances, each a dataclasses.replace of the starting design.
- Every figure is read at multiples of the design's own resonance, which is 56.5 MHz for the paper and 1.884 MHz for ours. So \|Z11\| is read at 113 and 282.5 MHz against 3.758 and 9.441 MHz, and H_VREF and H_VDD at 282.5 MHz and 2.825 GHz against 9.441 and 94.41 MHz.

.. list-table:: Change from the smallest to the largest variant
   :header-rows: 1

   * - Trend
     - Paper, model
     - Ours, model
     - Ours, ngspice
   * - more decap lowers \|Z11\| at 2x resonance
     - follows, -82.6%
     - follows, -0.6%
     - follows, -0.6%
   * - more decap lowers \|Z11\| at 5x resonance
     - follows, -75.4%
     - follows, -4.5%
     - follows, -4.6%
   * - larger pass device lowers \|H_VREF\| at 5x resonance
     - follows, -4.4%
     - follows, -3.3%
     - follows, -3.2%
   * - larger pass device lowers \|H_VREF\| at 50x resonance
     - follows, -3.8%
     - opposite, +17.0%
     - opposite, +17.6%
   * - larger pass device raises \|H_VDD\| at 5x resonance
     - follows, +280.9%
     - follows, +0.9%
     - follows, +1.0%
   * - larger pass device raises \|H_VDD\| at 50x resonance
     - follows, +284.8%
     - follows, +27.5%
     - follows, +28.3%

Our circuit follows five of the six trends in direction and breaks one:

- At 94 MHz a larger pass device raises H_VREF (ngspice 0.000830, 0.000943 and 0.000976 for 2, 4 and 8 instances). In the follower the gate capacitance is the pass device's own, so gm_PASS / C_PASS cannot grow with the size. In ours CC dominates the gate node. From 2 to 8 instances gm_pass rises from 44.6 to 72.7 mS, while the gate node's capacitance, CC included, rises only from about 31 to 38 pF.
- The decap trend holds only weakly near resonance (0.6% at 2x), because the 1/(k gm_pass) plateau and not the decap sets \|Z11\| there. At 5x it is 4.6%, and the decap takes over above about 60 MHz.
- With gm scaled together with the capacitances, the paper's own H_VREF trend is small (about 4%), since it comes only through C_GS and C_SB in C_TOT. The paper's argument in Section IV.C assumes gm_PASS grows more slowly than C_PASS at a fixed load current.

Model and ngspice agree on every verdict. At 94 MHz the model's H_VREF lies 1.5 dB above ngspice's, and above about 300 MHz it falls below it. The model leaves out the OTA's own capacitances, which is the likely cause.

Speed
-----

``python3 perf/model_speed.py`` (``benches/model_speed.py`` before commit b3cc927) times one model sweep (coefficients from the tt operating point, then Z11 and H_VREF on the 361 points of the comparison's .ac) against one ngspice .ac on the same points, on the schematic and on the extracted netlist in one run. The .ac time is ngspice's own AC analysis time, which includes the .ac's operating point. The extracted sweep times the same model with the netlist's wiring.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - model sweep, mean of 2000
     - 194 us
     - 181 us
   * - ngspice .ac, median of 3
     - 7.08 ms
     - 44.4 ms
   * - whole ngspice run (start, model library, op and .ac)
     - 501 ms
     - 560 ms
   * - model sweeps per ngspice .ac
     - 37
     - 245
   * - model sweeps per ngspice run
     - 2588
     - 3089

The figures were taken at commit 4a292b0 on a machine shared with other runs, and three runs gave 29 to 37 sweeps per .ac on the schematic and 179 to 304 on the extracted netlist. The extracted .ac is about six times slower than the schematic's. Its netlist holds 206 devices, among them 80 pass-device fingers and 98 MIM units as separate instances, and 76 wiring capacitors.
