Power-noise model
=================

The sizing starts from the closed-form power-noise model of Kim et al. Each MOSFET is replaced by its piecewise-linear law around the operating point, and sympy reduces the node equations to one second-order equation in VOUT (Kim et al., equation (13)). Z11, H_VREF and H_VDD then follow from m1 to m9 as in equations (19), (25) and (27). Z11 is taken as the voltage over a current injected into VOUT, so it is resistive near 0 deg at low frequency, and H_VREF and H_VDD are peak to peak (twice VOUT over the source).

We derive the coefficients twice, from the same code in model/derive.py:

- for the paper's NMOS-follower regulator of Kim et al., Fig. 5, with RF1 as the upper resistor throughout and (m2 - w^2) as in equation (19);
- for our PMOS regulator with CC from VOUT to the pass gate, whose m1 to m9 differ from the Appendix.

The small-signal values of our circuit come from one ngspice operating point per corner and load (gm, gds and the BSIM4 capacitances of every device, with the derivatives of the substrate current described below), and the divider, CC and decap values are read back from the same run.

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
- M1 and M2 have the body on VSS and the source on TAIL, so their isub leaves the OTA into VSS and is not in parallel with gds. It is printed and left out of the model. The largest is M2's at ff_hot and 50 uA, a dIsub/dVds of 0.91 nS against the 84.7 nS of gds2 + gds4 on GATE. That is about 0.09 dB on the low-frequency Z11, the size of the worst \|Z11\| figure at that corner below.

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

``python3 -m laddroopsizer compare`` runs the schematic at 5 mA and at 50 uA and compares the model with ngspice .ac (1 Hz to 1 GHz, 40 points per decade). The keys at 5 mA name no load (own:model:tt:schematic:z11_phase), and those at 50 uA carry it (own:model:tt:schematic:50uA:z11_phase). Every item passed at commit ee9f2dd, and the six runs took about 3.4 s together:

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Resonance, model and ngspice
     - \|Z11\| worst
     - Z11 phase worst
     - \|H_VREF\| worst
     - Low-frequency H_VREF (model, ngspice, netlist)
   * - tt
     - 5 mA
     - 1.884 MHz, +0.0%
     - -0.05 dB at 891.3 kHz
     - -0.05 deg at 66.83 kHz
     - -0.01 dB at 501.2 kHz
     - 2.9992, 2.9987, 2.9995
   * - tt
     - 50 uA
     - 316.2 kHz, +0.0%
     - -0.02 dB at 149.6 kHz
     - -0.06 deg at 66.83 kHz
     - -0.01 dB at 149.6 kHz
     - 2.9991, 2.9983, 2.9995
   * - ss_cold
     - 5 mA
     - 1.995 MHz, +0.0%
     - -0.06 dB at 944.1 kHz
     - -0.06 deg at 74.99 kHz
     - -0.01 dB at 530.9 kHz
     - 2.9991, 2.9986, 2.9995
   * - ss_cold
     - 50 uA
     - 354.8 kHz, +0.0%
     - -0.02 dB at 167.9 kHz
     - -0.06 deg at 74.99 kHz
     - -0.01 dB at 167.9 kHz
     - 2.9994, 2.9985, 2.9995
   * - ff_hot
     - 5 mA
     - 1.778 MHz, +0.0%
     - -0.05 dB at 1 Hz
     - +0.07 deg at 354.8 Hz
     - -0.01 dB at 446.7 kHz
     - 2.9991, 2.9985, 2.9995
   * - ff_hot
     - 50 uA
     - 281.8 kHz, +0.0%
     - -0.09 dB at 1 Hz
     - +0.28 deg at 446.7 Hz
     - -0.01 dB at 133.4 kHz
     - 2.9986, 2.9976, 2.9995

The limits are 25% on the resonance, 3 dB on the magnitudes and 20 deg on the phase from the sweep's first point (1 Hz) to half the resonance, and 1% on the low-frequency H_VREF. The resonance is the highest sweep point of each response, so it moves in steps of 5.9%, and +0.0% means that model and ngspice peak at the same point.

Note that our Z11 has no sharp peak at 5 mA. Above the loop bandwidth the gate follows VOUT through CC, so the pass device looks like a diode of 1/(k gm_pass), about 18.5 Ohm at tt, and that plateau lasts until C_VRM takes over near 60 MHz. ngspice's \|Z11\| lies only 0.01 dB below its highest point at half and at twice its frequency, so the resonance at 5 mA is hardly defined. At 50 uA gm_pass falls to 1.35 to 1.92 mS and the peak stands out. It lies 0.33 to 0.41 dB above the points at half and at twice its frequency at every corner (0.40 and 0.36 dB at tt). The sweep's peak check, which refuses a highest point at either end of the sweep, accepted every run. The peak is still broad, so the 50 uA resonance is better defined than the 5 mA one but is not a high-Q figure.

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

``python3 perf/model_speed.py`` (``benches/model_speed.py`` before commit b3cc927) times one model sweep (coefficients from the tt operating point, then Z11 and H_VREF on the 361 points of the comparison's .ac) against one ngspice .ac on the same points. The .ac time is ngspice's own AC analysis time, which includes the .ac's operating point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - model sweep, mean of 2000
     - 259 us
   * - ngspice .ac, median of 3
     - 13.2 ms
   * - whole ngspice run (start, model library, op and .ac)
     - 596 ms
   * - model sweeps per ngspice .ac
     - 51
   * - model sweeps per ngspice run
     - 2299

The figures were taken at commit 95f0ec2 with the files of this note added, on a machine shared with other runs, and three runs gave 41 to 51 sweeps per .ac and 1550 to 2299 per run. About 80 us of the model sweep goes into dataclasses.asdict in ours.coefficients.
