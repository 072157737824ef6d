Benches
=======

The benches are plain ngspice decks in benches/. signoff runs each one on the flat netlist that Magic extracts from the drawn block, at the four corners of the specification and at every supply and load that a row names, and judges what the deck prints as ``name = number``. Each deck instantiates ldo18 and feeds it in the same way:

.. list-table::
   :header-rows: 1

   * - Port
     - On the testbench
   * - VIN
     - ideal source at {vdd}
   * - VOUT
     - the load, an ideal current source to ground
   * - VSENSE
     - tied to VOUT, except in the loop bench
   * - VREF
     - ideal 1.2 V source
   * - IBIAS
     - ideal 1 uA current from VIN into the block, so it is counted in the VIN current
   * - VSS
     - ground

The figures below are from the extracted netlist, from ``signoff run signoff/ldo18.toml --only spec -j 2`` at commit b7dd80f unless a section names another run. That run ended OPEN, with every row of these benches measured at every corner and the mismatch rows over 40 samples.

Where a figure is the default design's at a commit before 425e8e7, it is of the default of that time, designs/optimised.toml from commit 60477ae on.

Sign-off table of the starting design
-------------------------------------

The table that ``signoff run signoff/ldo18.toml`` left in build/signoff/ldo18/spec/table.md at commit 581f191, with the starting design as the default, on the extracted block at every corner, supply and load that each row names. The last eleven rows are our own.

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | B1 lowest VOUT, load 0 to 5 mA | at least 1.746 | 1.7999 | V | ss_cold vdd=2.4 | 1.7999 | 1.8003 | met |
   | B1 highest VOUT, load 0 to 5 mA | at most 1.854 | 1.8032 | V | ff_hot vdd=3.6 | 1.8015 | 1.8032 | met |
   | B1 lowest VOUT in every mismatch sample, VIN 2.4 V | at least 1.746 | 1.7349 | V | tt vdd=2.4 sample 25 | 1.7349 | 1.9059 | missed |
   | B1 highest VOUT in every mismatch sample, VIN 2.4 V | at most 1.854 | 1.9078 | V | tt vdd=2.4 sample 34 | 1.7367 | 1.9078 | missed |
   | B2 quiescent current at no load, bias input included | at most 50 | 41.284 | uA | ff_hot vdd=3.6 | 31.062 | 41.284 | met |
   | B3 loop phase margin from the loop probe | at least 45 | 86.956 | deg | ss_cold iload=50u vdd=2.4 | 86.956 | 89.838 | met |
   | loop phase margin at no load, so that the block is stable over its whole load range | at least 30 | 82.357 | deg | ss_cold iload=0 vdd=2.4 | 82.357 | 84.526 | met |
   | B4 droop for a 0.5 to 5 mA step with a 5 ns edge | at most 200 | 199.4 | mV | ss_hot vdd=2.4 | 137.44 | 199.4 | met |
   | highest VOUT after a 5 mA to 0 A release with a 5 ns edge, the periphery's highest characterised supply | at most 1.95 | 2.1625 | V | ss_hot vdd=3.6 | 2.0458 | 2.1625 | missed |
   | B5 PSRR at 10 kHz and 5 mA | at least 35 | 13.859 | dB | ss_hot vdd=2.4 | 13.859 | 17.166 | missed |
   | B6 bounding box, decap included | at most 220000 | 1.2922e+05 | um2 | the bounding box of ldo18 | 1.2922e+05 | 1.2922e+05 | met |
   | VOUT inside 1.746 to 1.854 V for good, counted from the end of a 20 us/V VIN ramp from 0, 360 Ohm load | at most 50 | 8.15 | us | ff_hot vdd=2.4 | 2.35 | 8.15 | met |
   | highest VOUT during that start-up | at most 1.95 | 2.1796 | V | ff_hot vdd=2.4 | 1.9261 | 2.1796 | missed |
   | bitlines of the 16-column slice within 10% of VOUT, 5 ns (half of a 100 MHz cycle) after precharge starts at the droop minimum | at most 5 |  | ns |  |  |  | not measured |
   | the same at every corner | at most 5 |  | ns |  |  |  | not measured |
   | peak \|Z11\| up to 500 MHz | at most 2 | 859.77 | ohm | ss_hot iload=50u vdd=3.6 | 15.775 | 859.77 | missed (stretch) |
   | PSRR at 10 MHz and 5 mA | at least 15 | 0.0482 | dB | ss_cold vdd=3.6 | 0.0482 | 0.13992 | missed (stretch) |
   | output noise, 10 Hz to 100 kHz, 5 mA | no limit | 36.432 | uV | tt | 31.136 | 43.357 | measured (stretch) |
   | VOUT at the start of the regulation transient, 0 A | at least 1.746, at most 1.854 | 1.8032 | V | ff_hot vdd=3.6 | 1.8015 | 1.8032 | met |
   | VOUT at the operating point of the quiescent bench, 0 A | at least 1.746, at most 1.854 | 1.8032 | V | ff_hot vdd=3.6 | 1.8015 | 1.8032 | met |
   | VOUT at the operating point of the loop bench | at least 1.746, at most 1.854 | 1.8032 | V | ff_hot iload=0 vdd=3.6 | 1.7999 | 1.8032 | met |
   | VOUT at the operating point of the supply rejection bench, 5 mA | at least 1.746, at most 1.854 | 1.8003 | V | ff_hot vdd=3.6 | 1.7999 | 1.8003 | met |
   | VOUT at the operating point of the output impedance bench | at least 1.746, at most 1.854 | 1.8027 | V | ff_hot iload=50u vdd=3.6 | 1.7999 | 1.8027 | met |
   | VOUT at the operating point of the noise bench, 5 mA | at least 1.746, at most 1.854 | 1.8003 | V | ff_hot | 1.7999 | 1.8003 | met |
   | VOUT at the operating point of the load step bench, 0.5 mA, so that a dead state fails as one | at least 1.746, at most 1.854 | 1.8017 | V | ff_hot vdd=3.6 | 1.8008 | 1.8017 | met |
   | droop when 5 mA returns 0.1 to 10 us after a 5 mA to 0 A release, from VOUT settled at 5 mA | at most 200 | 372.13 | mV | ss_hot delay=10u vdd=3.6 | 5.316 | 372.13 | missed |
   | highest VOUT during the 20 us/V start-up at no load | at most 1.95 | 2.5041 | V | ff_hot rload=1T vdd=3.6 | 1.9551 | 2.5041 | missed |
   | highest VOUT at no load when VREF and IBIAS arrive 30 us after the VIN ramp ends | at most 1.95 | 1.8032 | V | ff_hot bias_late=30u rload=1T vdd=3.6 | 1.8008 | 1.8032 | met |
   | highest VOUT at no load when VREF and IBIAS never arrive | at most 1.95 | 0.52668 | V | ff_hot bias=0 rload=1T vdd=2.4 | 0.39893 | 0.52668 | met |

Sign-off of the default design
------------------------------

The default design is designs/crossings_probe.toml, designs/optimised.toml with the tail tracking, CC of 18 units and a 24 uA fixed tail (doc/tail_tracking.rst). The table that ``signoff run signoff/ldo18.toml`` left in build/signoff/ldo18/spec/table.md at commit 108562a, on its extracted block at every corner, supply and load that each row names, follows. The run ended SIGNOFF OPEN, with lock, drc, lvs, pex, lef and rebuilt passed for all five cells, spec open only on R1, R2 and N1, which are listed, and faults open only on the listed pass_w_halved_b1 and half_mim_removed_b4 (Faults below). The rows from regulation_vout_op on are our own.

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | B1 lowest VOUT, load 0 to 5 mA | at least 1.746 | 1.8005 | V | ss_cold vdd=2.4 | 1.8005 | 1.8011 | met |
   | B1 highest VOUT, load 0 to 5 mA | at most 1.854 | 1.804 | V | ff_hot vdd=3.6 | 1.8019 | 1.804 | met |
   | B1 lowest VOUT in every mismatch sample, VIN 2.4 V | at least 1.746 | 1.7896 | V | tt vdd=2.4 sample 1 | 1.7896 | 1.8092 | met |
   | B1 highest VOUT in every mismatch sample, VIN 2.4 V | at most 1.854 | 1.811 | V | tt vdd=2.4 sample 31 | 1.7913 | 1.811 | met |
   | B2 quiescent current at no load, bias input included | at most 50 | 45.749 | uA | ff_hot vdd=3.6 | 41.683 | 45.749 | met |
   | B3 loop phase margin from the loop probe | at least 45 | 78.309 | deg | ss_hot iload=50u vdd=3.6 | 78.309 | 96.283 | met |
   | loop phase margin at no load, so that the block is stable over its whole load range | at least 30 | 39.268 | deg | ss_cold iload=0 vdd=2.4 | 39.268 | 51.804 | met |
   | B4 droop for a 0.5 to 5 mA step with a 5 ns edge | at most 200 | 194.88 | mV | ss_hot vdd=3.6 | 132.39 | 194.88 | met |
   | highest VOUT after a 5 mA to 0 A release with a 5 ns edge, the periphery's highest characterised supply | at most 1.95 | 2.1941 | V | ss_hot vdd=3.6 | 2.1135 | 2.1941 | missed |
   | B5 PSRR at 10 kHz and 5 mA | at least 35 | 38.639 | dB | ss_hot vdd=3.6 | 38.639 | 41.835 | met |
   | B6 bounding box, decap included | at most 220000 | 63645 | um2 | the bounding box of ldo18 | 63645 | 63645 | met |
   | VOUT inside 1.746 to 1.854 V for good, counted from the end of a 20 us/V VIN ramp from 0, 360 Ohm load | at most 50 | 0 | us | tt vdd=2.4 | 0 | 0 | met |
   | highest VOUT during that start-up | at most 1.95 | 1.8382 | V | ff_hot vdd=2.4 | 1.8261 | 1.8382 | met |
   | bitlines of the 16-column slice within 10% of VOUT, 5 ns (half of a 100 MHz cycle) after precharge starts at the droop minimum | at most 5 |  | ns |  |  |  | not measured |
   | the same at every corner | at most 5 |  | ns |  |  |  | not measured |
   | peak \|Z11\| up to 500 MHz | at most 2 | 1134.4 | ohm | ss_hot iload=50u vdd=3.6 | 15.329 | 1134.4 | missed (stretch) |
   | PSRR at 10 MHz and 5 mA | at least 15 | -0.20558 | dB | ss_hot vdd=2.4 | -0.20558 | -0.17132 | missed (stretch) |
   | output noise, 10 Hz to 100 kHz, 5 mA | no limit | 13.754 | uV | tt | 11.85 | 16.259 | measured (stretch) |
   | VOUT at the start of the regulation transient, 0 A | at least 1.746, at most 1.854 | 1.804 | V | ff_hot vdd=3.6 | 1.8019 | 1.804 | met |
   | VOUT at the operating point of the quiescent bench, 0 A | at least 1.746, at most 1.854 | 1.804 | V | ff_hot vdd=3.6 | 1.8019 | 1.804 | met |
   | VOUT at the operating point of the loop bench | at least 1.746, at most 1.854 | 1.804 | V | ff_hot iload=0 vdd=3.6 | 1.8005 | 1.804 | met |
   | VOUT at the operating point of the supply rejection bench, 5 mA | at least 1.746, at most 1.854 | 1.8011 | V | ff_hot vdd=3.6 | 1.8005 | 1.8011 | met |
   | VOUT at the operating point of the output impedance bench | at least 1.746, at most 1.854 | 1.8032 | V | ff_hot iload=50u vdd=3.6 | 1.8005 | 1.8032 | met |
   | VOUT at the operating point of the noise bench, 5 mA | at least 1.746, at most 1.854 | 1.8011 | V | ff_hot | 1.8005 | 1.8011 | met |
   | VOUT at the operating point of the load step bench, 0.5 mA, so that a dead state fails as one | at least 1.746, at most 1.854 | 1.8021 | V | ff_hot vdd=3.6 | 1.8011 | 1.8021 | met |
   | droop when 5 mA returns 0.1 to 10 us after a 5 mA to 0 A release, from VOUT settled at 5 mA | at most 200 | 1166.8 | mV | ss_cold delay=3u vdd=2.4 | 71.166 | 1166.8 | missed |
   | highest VOUT during the 20 us/V start-up at no load | at most 1.95 | 1.9226 | V | ss_hot rload=1T vdd=2.4 | 1.8875 | 1.9226 | met |
   | highest VOUT at no load when VREF and IBIAS arrive 30 us after the VIN ramp ends | at most 1.95 | 1.8119 | V | ss_hot bias_late=30u rload=1T vdd=3.6 | 1.8031 | 1.8119 | met |
   | VOUT inside 1.746 to 1.854 V for good, counted from the arrival of the late VREF and IBIAS, no load | at most 50 | 5.4124 | us | ss_cold bias_late=30u rload=1T vdd=2.4 | 4.0926 | 5.4124 | met |
   | highest VOUT at no load when VREF and IBIAS never arrive | at most 1.95 | 0.65258 | V | ss_hot bias=0 rload=1T vdd=2.4 | 0.61222 | 0.65258 | met |

B4 has 5.1 mV of margin at ss_hot, 3.6 V, and 4.35 mV with the MIM overlap that Magic counts twice taken out (195.65 mV, ``own:extraction:B4_droop:ss_hot:3.6`` in tests/test_extraction_margins.py at the same commit). B5 has 3.6 dB, P0 9.3 deg and B2 4.25 uA. The crossings of process, temperature and passives leave less (Crossings below).

designs/optimised.toml was the default from commit 60477ae until commit 425e8e7, and its table is the one under Result in doc/optimiser.rst. From commit d460879 until 60477ae the default was designs/neighbour.toml, whose run is recorded in studies/optimiser/README.md.

Sign-off table of the known point
---------------------------------

The known point (designs/known_point.toml) was the default design from commit 52dcf52 until commit d460879. The table that ``signoff run signoff/ldo18.toml`` left in build/signoff/ldo18/spec/table.md at commit 52dcf52, on its extracted block, follows. The run ended OPEN: R1, R2 and N1 miss and are listed. B4 is met by 0.02 mV and misses by 0.4 to 1.2 mV when Magic's double count of the MIM overlap is taken out (``own:extraction:B4_droop:ss_hot:*``, listed then). The first table of this note and the figures in the sections below are of the starting design, which was the default until then.

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | B1 lowest VOUT, load 0 to 5 mA | at least 1.746 | 1.8002 | V | ss_cold vdd=2.4 | 1.8002 | 1.8007 | met |
   | B1 highest VOUT, load 0 to 5 mA | at most 1.854 | 1.8038 | V | ff_hot vdd=3.6 | 1.8018 | 1.8038 | met |
   | B1 lowest VOUT in every mismatch sample, VIN 2.4 V | at least 1.746 | 1.7893 | V | tt vdd=2.4 sample 6 | 1.7893 | 1.8145 | met |
   | B1 highest VOUT in every mismatch sample, VIN 2.4 V | at most 1.854 | 1.8163 | V | tt vdd=2.4 sample 32 | 1.7911 | 1.8163 | met |
   | B2 quiescent current at no load, bias input included | at most 50 | 47.616 | uA | ff_hot vdd=3.6 | 41.826 | 47.616 | met |
   | B3 loop phase margin from the loop probe | at least 45 | 65.829 | deg | ss_cold iload=50u vdd=3.6 | 65.829 | 98.051 | met |
   | loop phase margin at no load, so that the block is stable over its whole load range | at least 30 | 36.35 | deg | ss_cold iload=0 vdd=2.4 | 36.35 | 50.276 | met |
   | B4 droop for a 0.5 to 5 mA step with a 5 ns edge | at most 200 | 199.98 | mV | ss_hot vdd=3.6 | 135.11 | 199.98 | met |
   | highest VOUT after a 5 mA to 0 A release with a 5 ns edge, the periphery's highest characterised supply | at most 1.95 | 2.1336 | V | ss_hot vdd=3.6 | 2.0215 | 2.1336 | missed |
   | B5 PSRR at 10 kHz and 5 mA | at least 35 | 35.459 | dB | ss_hot vdd=2.4 | 35.459 | 39.165 | met |
   | B6 bounding box, decap included | at most 220000 | 85002 | um2 | the bounding box of ldo18 | 85002 | 85002 | met |
   | VOUT inside 1.746 to 1.854 V for good, counted from the end of a 20 us/V VIN ramp from 0, 360 Ohm load | at most 50 | 0 | us | tt vdd=2.4 | 0 | 0 | met |
   | highest VOUT during that start-up | at most 1.95 | 1.8714 | V | ff_hot vdd=2.4 | 1.8424 | 1.8714 | met |
   | bitlines of the 16-column slice within 10% of VOUT, 5 ns (half of a 100 MHz cycle) after precharge starts at the droop minimum | at most 5 |  | ns |  |  |  | not measured |
   | the same at every corner | at most 5 |  | ns |  |  |  | not measured |
   | peak \|Z11\| up to 500 MHz | at most 2 | 1011 | ohm | ss_hot iload=50u vdd=2.4 | 15.998 | 1011 | missed (stretch) |
   | PSRR at 10 MHz and 5 mA | at least 15 | -0.26536 | dB | ss_cold vdd=2.4 | -0.26536 | -0.22809 | missed (stretch) |
   | output noise, 10 Hz to 100 kHz, 5 mA | no limit | 13.6 | uV | tt | 11.38 | 16.672 | measured (stretch) |
   | VOUT at the start of the regulation transient, 0 A | at least 1.746, at most 1.854 | 1.8038 | V | ff_hot vdd=3.6 | 1.8018 | 1.8038 | met |
   | VOUT at the operating point of the quiescent bench, 0 A | at least 1.746, at most 1.854 | 1.8038 | V | ff_hot vdd=3.6 | 1.8018 | 1.8038 | met |
   | VOUT at the operating point of the loop bench | at least 1.746, at most 1.854 | 1.8038 | V | ff_hot iload=0 vdd=3.6 | 1.8002 | 1.8038 | met |
   | VOUT at the operating point of the supply rejection bench, 5 mA | at least 1.746, at most 1.854 | 1.8007 | V | ff_hot vdd=3.6 | 1.8002 | 1.8007 | met |
   | VOUT at the operating point of the output impedance bench | at least 1.746, at most 1.854 | 1.8031 | V | ff_hot iload=50u vdd=3.6 | 1.8002 | 1.8031 | met |
   | VOUT at the operating point of the noise bench, 5 mA | at least 1.746, at most 1.854 | 1.8007 | V | ff_hot | 1.8002 | 1.8007 | met |
   | VOUT at the operating point of the load step bench, 0.5 mA, so that a dead state fails as one | at least 1.746, at most 1.854 | 1.802 | V | ff_hot vdd=3.6 | 1.801 | 1.802 | met |
   | droop when 5 mA returns 0.1 to 10 us after a 5 mA to 0 A release, from VOUT settled at 5 mA | at most 200 | 1145.7 | mV | ss_cold delay=2u vdd=2.4 | 74.733 | 1145.7 | missed |
   | highest VOUT during the 20 us/V start-up at no load | at most 1.95 | 1.9396 | V | ff_hot rload=1T vdd=2.4 | 1.8934 | 1.9396 | met |
   | highest VOUT at no load when VREF and IBIAS arrive 30 us after the VIN ramp ends | at most 1.95 | 1.8075 | V | ff_hot bias_late=30u rload=1T vdd=3.6 | 1.8018 | 1.8075 | met |
   | highest VOUT at no load when VREF and IBIAS never arrive | at most 1.95 | 0.56364 | V | ff_hot bias=0 rload=1T vdd=2.4 | 0.44084 | 0.56364 | met |

Operating points
----------------

Every bench that starts from an operating point sets nodesets of 1.8 V on VOUT, VIN less 1.2 V on the pass gate and 1.2 V on VFB. The gate and the feedback node are the nets ``gate`` and ``vfb`` of the extracted netlist and of the schematic's top cell, so ``v(xdut.gate)`` and ``v(xdut.vfb)`` reach them on both. Each bench prints the operating point's VOUT as vout_op, and a row of our own for each bench (regulation_vout_op, quiescent_vout_op, loop_vout_op, psrr_vout_op, zout_vout_op and noise_vout_op) holds it inside 1.746 to 1.854 V at every condition of that bench. A run that lands on a dead state therefore fails as a wrong state and is never read as a design figure.

With the nodesets every operating point lies between 1.7999 and 1.8032 V. Without them the same decks go wrong at most corners. ``PYTHONPATH=src python3 studies/benches/without_nodeset.py`` at commit b7dd80f runs them on the schematic with their .nodeset lines removed, at the four corners and both supplies. Of 56 runs, 21 were inside the window, 20 landed on dead states (VOUT from -20.1 to 5.11 V) and 15 were voided by ngspice. Every dead state lies far outside the window, so the vout_op rows catch it.

Regulation
----------

VOUT is read at 0 A and at 5 mA in one slow transient, because a DC sweep voided runs in the res_xhigh_po model under mismatch and landed on nonsense states. The run starts from the operating point at 0 A and holds it for 50 us, ramps the load to 5 mA over 100 us and holds 5 mA for another 100 us, with a largest time step of 0.5 us. vout_min and vout_max are the lowest and highest VOUT over the last 10 us of both plateaus (40 to 50 us and 240 to 250 us), so a block that rings at either load shows in B1.

Over the corners VOUT stays between 1.7999 V (ss_cold, 2.4 V, 5 mA) and 1.8032 V (ff_hot, 3.6 V, 0 A), so B1 is met.

The mismatch rows run the same deck in 40 samples at tt and 2.4 V, and every sample gave a figure. VOUT has a sigma of 35.9 mV (the mean of vout_min is 1.803 V), and 4 of the 40 samples miss:

.. list-table::
   :header-rows: 1

   * - Sample
     - VOUT (V)
     - Row
   * - 25
     - 1.7349 at 5 mA
     - B1_mc_vout_min
   * - 40
     - 1.7380 at 5 mA
     - B1_mc_vout_min
   * - 6
     - 1.8847 at 0 A
     - B1_mc_vout_max
   * - 34
     - 1.9078 at 0 A
     - B1_mc_vout_max

Each of these samples lies outside the window at both loads, so the miss is an offset and not load regulation. The spread comes from the divider. The kit gives each res_xhigh_po body a mismatch of 0.0464/sqrt(w l), which is 6.9% for our 0.35 x 1.3 um unit. RF1 of two units and RF2 of four then give 6.0% on their ratio, and 1.2 V x 0.5 x 6.0% is 36 mV at VOUT, which matches the runs. Both rows stay in signoff/pending until the optimiser draws larger units.

Quiescent current
-----------------

The quiescent current is the VIN current at the operating point with no load, and IBIAS is part of it. It lies between 31.06 uA (ss_cold, 2.4 V) and 41.28 uA (ff_hot, 3.6 V), so B2 is met.

At tt we compare it with a hand sum. The divider draws VOUT / (RF1 + RF2), with each of the six units at 9.38 kOhm from the kit's scalable equations at zero bias (2000 Ohm per square over the effective length and width, plus two heads). The tail carries IBIAS times the tail ratio of 2, and IBIAS itself flows through MB. The stack of the bias pull-up draws a current that depends on VIN, which we read from MEN in the same run. ``PYTHONPATH=src python3 -m pytest -s tests/test_benches.py`` at commit bf65642 gives:

.. list-table::
   :header-rows: 1

   * - VIN (V)
     - Divider (uA)
     - Tail (uA)
     - IBIAS (uA)
     - Pull-up, read (uA)
     - Hand sum (uA)
     - Measured (uA)
   * - 2.4
     - 32.03
     - 2.00
     - 1.00
     - 0.16
     - 35.19
     - 35.19
   * - 3.6
     - 32.03
     - 2.00
     - 1.00
     - 0.48
     - 35.51
     - 35.52

The test allows 0.25 uA between the two, a quarter of the smallest hand term, so a factor of 2 in the divider, the tail or IBIAS fails it.

On the default design the sum has a line for the tail tracking. MS's current is read in the same run and held within a factor of 2 of the divider current's share by width (20 um of 5000 um), and MSM adds a copy of it at its width ratio of 1. The same test at commit 108562a gives:

.. list-table::
   :header-rows: 1

   * - VIN (V)
     - Divider (uA)
     - Tail (uA)
     - IBIAS (uA)
     - Pull-up, read (uA)
     - MS, read (uA)
     - Tracking (uA)
     - Hand sum (uA)
     - Measured (uA)
   * - 2.4
     - 17.41
     - 24.00
     - 1.00
     - 0.16
     - 0.129
     - 0.258
     - 42.83
     - 43.03
   * - 3.6
     - 17.41
     - 24.00
     - 1.00
     - 0.48
     - 0.115
     - 0.230
     - 43.13
     - 43.33

MS carries 1.6 to 1.8 times its share by width at no load, because its drain sits further from its source than the pass device's.


Loop
----

The loop is broken between VOUT and VSENSE, the top of the divider, which is a pin of the block (finding 6 of the design review). A 0 V source from VOUT to VSENSE and a current source into VOUT carry Middlebrook's double injection in two .ac runs from 1 Hz to 1 GHz at 40 points per decade:

- with 1 V ac in the series source, the voltage gain is Tv = -v(VOUT)/v(VSENSE)
- with 1 A ac into VOUT, the current gain is Ti = (1 - i)/i, where i is the current into VSENSE
- the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2)

The deck writes T to loop_gain.txt, and the bench's post (``python3 -m laddroopsizer.loop``) finds every frequency where \|T\| crosses unity in either direction, interpolating dB and phase linearly in log frequency. The margin at a crossing is 180 deg plus the unwrapped phase of T, and pm_deg is the smallest over all crossings. When the gain never reaches unity the post prints pm_deg = -999, which fails every margin row. When the gain is still above unity at 1 GHz it exits with an error, and signoff reports that run as giving no value, which fails the row too. The rows run at 0, 50 uA and 5 mA.

Every run had exactly one crossing. B3 lies between 86.96 deg (ss_cold, 50 uA, 2.4 V) and 89.84 deg, and P0 between 82.36 deg (ss_cold, 2.4 V) and 84.53 deg, so both are met. The crossing lies near 60 kHz, set by the 2 uA tail against 29 pF of CC.

Schematic against extracted at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The margins come from ``signoff sim signoff/ldo18.toml loop --corner tt`` with and without ``--schematic`` at commit b7dd80f.

.. list-table::
   :header-rows: 1

   * - Load
     - VIN (V)
     - Schematic (deg, kHz)
     - Extracted (deg, kHz)
   * - 0 A
     - 2.4
     - 83.61 at 62.5
     - 83.53 at 59.6
   * - 0 A
     - 3.6
     - 83.71 at 63.1
     - 83.63 at 60.1
   * - 50 uA
     - 2.4
     - 87.28 at 63.9
     - 87.24 at 60.9
   * - 50 uA
     - 3.6
     - 87.17 at 64.4
     - 87.13 at 61.4
   * - 5 mA
     - 2.4
     - 89.83 at 64.5
     - 89.81 at 61.4
   * - 5 mA
     - 3.6
     - 89.83 at 65.6
     - 89.81 at 62.5

The two agree within 0.1 deg. The extracted crossing is 5% lower because the wiring adds 1.48 pF between VOUT and the gate to the 28.8 pF of CC. tests/test_benches.py holds the agreement within 3 deg at every load and supply at tt.

Supply rejection
----------------

1 V ac on VIN with 5 mA of load, swept from 1 Hz to 100 MHz. psrr_10k_db and psrr_10meg_db are -20 log \|v(VOUT)\| at 10 kHz and 10 MHz, so a rejection is positive.

B5 misses at every corner and supply, from 13.86 dB (ss_hot, 2.4 V) to 17.17 dB (ss_cold, 3.6 V) against 35 dB. This is the loop gain at 10 kHz with a crossing near 60 kHz. At 10 MHz the rejection is 0.05 to 0.14 dB (S2, stretch). Above the loop's bandwidth the gate follows VOUT through CC, so the pass device acts as a diode from VIN and VOUT follows VIN.

Output impedance
----------------

1 A ac into VOUT at a load of {iload}, swept from 1 Hz to 500 MHz. z11_peak_ohm is the highest \|v(VOUT)\| of the sweep. It is 15.8 to 22.9 Ohm at 5 mA and 541 to 860 Ohm at 50 uA (worst at ss_hot and 3.6 V), against 2 Ohm (S1, stretch). The peak lies above the loop's crossing, where the pass device looks like a diode of about 1/gm_pass.

Noise
-----

.noise at VOUT against VIN with 5 mA of load, from 10 Hz to 100 kHz at 40 points per decade, and vn_uvrms is the integrated output noise. It is 31.1 uV (ss_cold) to 43.4 uV (ff_hot) and 36.4 uV at tt (S3, stretch, at each corner's own supply).

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and MEN of the bias pull-up is fully on in normal operation (its drain sits a few mV above VSS). The deck keeps the noise powers squared, so a negative total would print no figure and fail the row instead of reading low. The runs of ``PYTHONPATH=src python3 -m pytest -s tests/test_benches.py`` at commit bf65642 print every generator's integrated power and find that MEN does not lower S3:

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Total (V2)
     - MEN (V2)
     - vn_uvrms, with and without MEN (uV)
   * - tt
     - schematic
     - 1.342e-9
     - 1.2e-22
     - 36.631
   * - ss_cold
     - schematic
     - 9.775e-10
     - 9.0e-23
     - 31.265
   * - ss_hot
     - schematic
     - 1.793e-9
     - 4.5e-22
     - 42.345
   * - ff_hot
     - schematic
     - 1.907e-9
     - 3.8e-22
     - 43.673
   * - tt
     - extracted
     - 1.327e-9
     - 4.8e-23
     - 36.432

MEN's power is positive at this operating point, and no generator of the block has a negative power at any of these runs. MEN's share is 13 orders below the total, because its drain drives only the inverter of the pull-up, whose output holds MPU off. Even a negative MEN would not move S3 at the printed digits. The test fails if MEN or the sum of negative generators reaches a millionth of the total.

Run times
---------

The spec check took 60 s for these 108 runs in the run above on two cores. Seconds per ngspice run were also timed in the tt folders that ``signoff sim --corner tt`` left at commit b7dd80f, but the timing loop was not kept, so those figures are not given here.

Transient benches
-----------------

The load step and start-up rows are judged by two plain ngspice decks, benches/droop.sp and benches/startup.sp. signoff runs them on the extracted block at every corner with VIN at 2.4 and 3.6 V. Both feed the block as the periphery will: VREF is an ideal 1.2 V source, IBIAS an ideal 1 uA source from VIN into the block, and VSENSE is tied to VOUT. The second review's cases run in the same two benches as rows of our own in signoff/ldo18.toml, with the specification's limits, and their pytest copies on the schematic are gone.

Load step
~~~~~~~~~

benches/droop.sp starts from the operating point at 0.5 mA, with nodesets of 1.8 V on VOUT, VIN - 1.2 V on GATE and 1.2 V on VFB, and prints VOUT there as vout_op. The load is an ideal current source with 5 ns edges, and one transient gives every figure:

.. list-table::
   :header-rows: 1

   * - Time
     - Load
     - Figure
   * - 0 to 1 us
     - 0.5 mA
     - vout_op, at the operating point
   * - 1 us
     - 0.5 to 5 mA
     - droop_mv, VOUT at 1 us less the lowest VOUT from 1 to 21 us
   * - 21 us
     - 5 mA to 0 A
     - vout_peak, the highest VOUT from 21 us to the end
   * - 21.005 us + delay
     - 0 A to 5 mA
     - return_mv, VOUT at 21 us less the lowest VOUT from the return to the end

The run ends 5 us after the return. The parameter delay is 10 us unless a row sets it. B4, R1 and droop_vout_op read the runs at 10 us, and R2 runs the bench once at each of its six delays.

The release comes 20 us after the step. ``PYTHONPATH=src python3 studies/benches/settings.py`` at commit 0c6370d runs the bench with the release moved to 41 us on the extracted default design, and there VOUT stays within 1 mV of its value at 41 us from 1.10 to 1.61 us after the step at every corner and supply, so the release starts from a settled point. The same check on the starting design, with its 2 uA tail, was made in runs that were not kept. In the runs of the results below, the droop's minimum comes 20 to 27 ns after the step begins, the return's 27 to 37 ns after its edge and the release peak 0.41 to 0.55 us after the release.

The time step is bounded at 50 ns, and the deck sets reltol to 1e-4. At ngspice's default of 1e-3, VOUT jumps up to 2 mV away from the operating point in the first 60 ns of the transient, and the droop's reference moves with it. ``PYTHONPATH=src python3 studies/benches/settings.py`` at commit 0c6370d runs the bench on the extracted default design at ss_hot, where B4 is closest to its limit, with the deck's settings and with two others. The bench's own figures equal the sign-off's (doc/optimiser.rst, Result):

.. list-table::
   :header-rows: 1

   * - Setting
     - B4 at 2.4 and 3.6 V (mV)
     - R2 at 10 us, 2.4 and 3.6 V (mV)
   * - 2 ns and reltol 1e-5
     - 196.75 and 197.24
     - 436.63 and 440.06
   * - 50 ns and reltol 1e-3
     - 197.58 and 198.00
     - 442.08 and 445.69

The bench reads B4 0.17 mV above the finer run, and at the default reltol it would read 0.59 to 0.66 mV more. An earlier version of this table, for the starting design, came from run decks edited outside the repository and is not kept.

Start-up
~~~~~~~~

benches/startup.sp ramps VIN from 0 at 20 us/V to {vdd}. That is the fastest ramp that the block is specified for, and VIN must rise no faster. At 10 us/V VOUT at no load peaks at 1.954 to 2.047 V on the extracted default design, above 1.95 V at every corner, and a 1 us ramp to 3.6 V takes it to 2.69 to 3.09 V (``PYTHONPATH=src python3 studies/conditions/conditions.py`` at commit 7190350). Three parameters set the case:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - rload
     - 360
     - load resistor in Ohm; the rows use 1T for no load
   * - bias
     - 1
     - 0 leaves VREF and IBIAS off for the whole run
   * - bias_late
     - 0
     - 0 has VREF and IBIAS present from the start; otherwise they arrive with a 1 us edge this long after the ramp ends

vout_peak is the highest VOUT of the run. t_settle_us counts from the end of the ramp, or from the start of the bias edge when the bias arrives later, to the first time point after VOUT last left 1.746 to 1.854 V. It is 0 when VOUT never leaves the window after that start. The run ends 60 us after the start, and a run that ends outside the window prints the whole 60 us, so a run that never settles fails the 50 us limit rather than reading 0. The time step is bounded at 100 ns, which is the resolution of t_settle_us. With a 10 ns bound the no-load peak of the extracted default design at 3.6 V moves by 0.3 mV at tt and by less than 0.1 mV at ff_hot, and t_settle_us stays 0 (``PYTHONPATH=src python3 studies/benches/settings.py`` at commit 0c6370d).

The bench starts from VIN at 0, where every node is at 0 V, so it needs no nodeset and prints no vout_op.

Rows
~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure and conditions
     - Limit
   * - B4_droop
     - droop.droop_mv
     - 200 mV at most
   * - R1_release_peak
     - droop.vout_peak
     - 1.95 V at most
   * - droop_vout_op (ours)
     - droop.vout_op
     - 1.746 to 1.854 V
   * - R2_return_droop (ours)
     - droop.return_mv, delay 0.1, 0.3, 1, 2, 3 and 10 us
     - 200 mV at most
   * - U1_startup
     - startup.t_settle_us, 360 Ohm
     - 50 us at most
   * - U2_startup_peak
     - startup.vout_peak, 360 Ohm
     - 1.95 V at most
   * - U3_startup_no_load_peak (ours)
     - startup.vout_peak, no load
     - 1.95 V at most
   * - startup_late_bias_peak (ours)
     - startup.vout_peak, no load, bias 30 us after the ramp
     - 1.95 V at most
   * - startup_late_bias_settle (ours)
     - startup.t_settle_us, no load, bias 30 us after the ramp
     - 50 us at most
   * - startup_no_bias_peak (ours)
     - startup.vout_peak, no load, no bias
     - 1.95 V at most

The late-bias and no-bias rows keep the conditions of the pytest checks that they replace (no load, nominal 1 uA IBIAS) and the limits that those checks passed on the schematic.

Results
~~~~~~~

From ``signoff run signoff/ldo18.toml --only spec -j 2`` at commit db5930c, on the extracted block, and from ``signoff sim signoff/ldo18.toml droop startup --schematic -j 2`` at the same commit:

.. list-table::
   :header-rows: 1

   * - Row
     - Extracted, worst
     - Where
     - Extracted, range
     - Schematic, worst
     - Verdict
   * - B4_droop
     - 199.40 mV
     - ss_hot, 2.4 V
     - 137.44 to 199.40 mV
     - 197.82 mV
     - met
   * - R1_release_peak
     - 2.162 V
     - ss_hot, 3.6 V
     - 2.046 to 2.162 V
     - 2.160 V
     - missed, listed
   * - droop_vout_op
     - 1.8017 V
     - ff_hot, 3.6 V
     - 1.8008 to 1.8017 V
     - 1.8017 V
     - met
   * - R2_return_droop
     - 372.1 mV
     - ss_hot, 3.6 V, 10 us
     - 5.3 to 372.1 mV
     - 373.6 mV
     - missed, listed
   * - U1_startup
     - 8.15 us
     - ff_hot, 2.4 V
     - 2.35 to 8.15 us
     - 7.55 us
     - met
   * - U2_startup_peak
     - 2.180 V
     - ff_hot, 2.4 V
     - 1.926 to 2.180 V
     - 2.175 V
     - missed, listed
   * - U3_startup_no_load_peak
     - 2.504 V
     - ff_hot, 3.6 V
     - 1.955 to 2.504 V
     - 2.466 V
     - missed, listed
   * - startup_late_bias_peak
     - 1.8032 V
     - ff_hot, 3.6 V
     - 1.8008 to 1.8032 V
     - 1.8032 V
     - met
   * - startup_late_bias_settle
     - 51.64 us
     - ss_cold, 2.4 V
     - 35.75 to 51.64 us
     - 49.35 us
     - missed, not listed
   * - startup_no_bias_peak
     - 0.527 V
     - ff_hot, 2.4 V
     - 0.399 to 0.527 V
     - 0.491 V
     - met

R2 grows with the delay at every corner. It stays below 177 mV up to 3 us and misses only at 10 us, where it reads 264 to 372 mV, because by then the OTA has pulled the gate up to the no-load level and the pass device must swing from the divider current alone. U3 misses at every corner and supply on the extracted block, while on the schematic ss_cold at 2.4 V just met it (1.946 V).

At the starting sizes the late-bias settling missed on the extracted block at ss_cold, 51.64 us at 2.4 V and 51.15 us at 3.6 V, while the schematic met it there with 49.35 us. VOUT climbs at the rate at which the 2 uA tail slews the gate through CC, and the extraction adds 1.48 pF between VOUT and GATE to the 29 pF of CC. The locked pending list has no row for this case, so until the default design met it, it ran as a pytest check of our own on the same deck and extracted netlist. With the known point's 20 uA tail it settles in 3.7 to 5.1 us at every corner and supply (``signoff sim signoff/ldo18.toml startup --at rload=1T --at bias_late=30u`` at commit c789843), and it is the sign-off row startup_late_bias_settle again.

The droop at tt, on both netlists, from ``signoff sim signoff/ldo18.toml droop --corner tt --at delay=10u`` with and without ``--schematic``, and ``--at vdd=3.0`` for the third column, at commit db5930c:

.. list-table::
   :header-rows: 1

   * - tt
     - 2.4 V
     - 3.6 V
     - 3.0 V
   * - schematic
     - 161.2 mV
     - 159.6 mV
     - 160.0 mV
   * - extracted
     - 162.5 mV
     - 160.8 mV
     - 161.2 mV

The extracted block droops 1.2 to 1.3 mV more.

Hand check of the droop
~~~~~~~~~~~~~~~~~~~~~~~

The gate follows VOUT through CC during the edge, so the droop is about dVsg / k, where dVsg is the pass device's source-gate swing between the operating points at 0.5 and 5 mA and k = (CC + Cgd) / (CC + Cgd + Cgs + Cgb). ``laddroopsizer.model.droop`` takes both operating points from the schematic at tt and 3.0 V:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Vsg of MP at 0.5 and 5 mA
     - 0.9223 V and 1.0708 V
   * - dVsg
     - 148.5 mV
   * - CC, Cgd, Cgs, Cgb
     - 29.09, 0.837, 2.648, 0.671 pF
   * - k
     - 0.9002
   * - dVsg / k
     - 164.9 mV
   * - droop bench, extracted, tt, 3.0 V
     - 161.2 mV
   * - ratio
     - 1.023

tests/test_droop.py runs the bench on the extracted block through ``signoff sim`` and holds the ratio between 0.88 and 1.15. Twice or half the estimate, dVsg times k and dVsg / (1 - k) all fall outside that window. The figures are from ``python3 -m pytest -s tests/test_droop.py`` at commit db5930c.

Run times
~~~~~~~~~

``signoff run signoff/ldo18.toml --only spec -j 2`` of these 88 runs took 90 s with the extraction at commit db5930c. The run decks that it left were also timed alone with ``ngspice -b``, but the timing loop was not kept, so the seconds per run are not given here.

Faults
~~~~~~

tests/faults/pass_w_halved_b1.patch and tests/faults/divider_upper_long.patch are relative edits of the generator. Each changes the netlist writer and the layout drawer alike, because signoff extracts the faulted layout only when it matches ``views/*.spice``, so a fault's build must write the netlists into views/ as well as the GDS. The first halves the pass device's width, by halving its fingers where they split evenly and its instances otherwise. The second draws and writes every RF1 unit 20% longer than RF2's, with the other units' top terminals stretched on met1 to meet the wiring at the raised heads. Both were rewritten for the drawers of the optimiser's ranges, and both stand as [[fault]] entries against B1 in signoff/ldo18.toml. In ``signoff run signoff/ldo18.toml`` at commit 581f191:

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Baseline
     - Faulted
     - Caught
   * - divider_upper_long
     - B1_vout_max
     - 1.8015 to 1.8032 V
     - 1.9244 to 1.9265 V
     - yes
   * - pass_w_halved_b1
     - B1_vout_min at 2.4 V
     - 1.79991 to 1.80009 V
     - 1.79926 to 1.79951 V
     - no, listed as ``ldo18:faults:pass_w_halved_b1``

Halving the pass device moves VOUT at 2.4 V by 0.4 to 0.7 mV, because the device is sized for the droop and not for dropout (finding 7 of the design review). At the known point it moved VOUT by 0.3 to 0.6 mV (commit 52dcf52) and was not caught either. The entry stays as a listed miss, and the design is never narrowed to catch it.

The B4 entries waited for a default design that meets B4 with margin, so that a caught fault is not caught only because the baseline already fails (finding 17). With the default design, ``pass_w_halved_b4`` applies the same pass patch against B4, and ``half_mim_removed_b4`` (tests/faults/half_mim_removed_b4.patch) leaves half of the C_VRM units out of the netlist writer and the decap drawer alike, so that the faulted block passes LVS and B4 reads its extracted netlist. In ``signoff run signoff/ldo18.toml`` at commit 60477ae, at every corner and supply, against the baseline of the table under Result in doc/optimiser.rst:

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Baseline
     - Faulted
     - Caught
   * - divider_upper_long
     - B1_vout_max
     - the range of the result table
     - 1.9216 to 1.9239 V
     - yes
   * - pass_w_halved_b1
     - B1_vout_min at 2.4 V
     - 1.80018 to 1.80043 V
     - 1.79970 to 1.79984 V
     - no, listed as ``ldo18:faults:pass_w_halved_b1``
   * - pass_w_halved_b4
     - B4_droop
     - the range of the result table
     - 149.22 to 213.90 mV
     - yes, at four of the eight corners and supplies
   * - half_mim_removed_b4
     - B4_droop
     - the range of the result table
     - 134.44 to 198.39 mV
     - no, listed as ``ldo18:faults:half_mim_removed_b4``

Half of C_VRM moves B4 by 0.4 to 1.0 mV, because the droop is set within the 5 ns edge by the share of the gate's capacitance that CC holds (finding 1 of the design review, and the probes of studies/optimiser/README.md). The fault half_mim_removed, which places only half of the C_VRM units in the layout, fails ``lvs:ldo18_decap`` instead.

With designs/crossings_probe.toml as the default, ``signoff run signoff/ldo18.toml`` at commit 108562a catches the same six entries and leaves the same two, against the baseline of the table under Sign-off of the default design. m4_sign and m4_sign_extracted still print the tt z11_phase miss on both netlists, and half_mim_removed fails ``lvs:ldo18_decap``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Baseline
     - Faulted
     - Caught
   * - divider_upper_long
     - B1_vout_max
     - 1.8019 to 1.804 V
     - 1.9215 to 1.9239 V
     - yes
   * - pass_w_halved_b1
     - B1_vout_min
     - 1.8005 to 1.8011 V
     - 1.8003 to 1.8009 V
     - no, listed as ``ldo18:faults:pass_w_halved_b1``
   * - pass_w_halved_b4
     - B4_droop
     - 132.39 to 194.88 mV
     - 147.22 to 211.49 mV
     - yes, at four of the eight corners and supplies
   * - half_mim_removed_b4
     - B4_droop
     - 132.39 to 194.88 mV
     - 132.75 to 196.11 mV
     - no, listed as ``ldo18:faults:half_mim_removed_b4``

Crossings
---------

The four corners pair each process with one temperature and one corner of the passives. The other crossings of tt, ss, ff, sf and fs transistors, -40 and 125 C, and low, nominal and high res and cap are run outside CI by ``PYTHONPATH=src python3 studies/crossings/sweep.py``, every row with a bench at both supplies on the extracted block, 1140 runs. A crossing is named PROCESS_TEMPERATURE_PASSIVES (ff_hot_high), and ``laddroopsizer.crossings`` builds its corner with the same res and cap swap as the corners. At ss_cold_high it gives signoff sim's B5 at ss_cold to 0.01 dB (tests/test_crossings.py).

The 25 cases where designs/optimised.toml missed (B5 at every process with high passives at 125 C, B4 at ss_hot_low, 3.6 V, and U3 at seven crossings) are rows of our own, own:crossings:ROW:CROSSING:VIN, in ``crossings.KEPT``, and tests/test_crossings.py runs them on the extracted default design in about 40 s. The default design meets every kept row, and the whole sweep at commit 108562a misses only R1 and R2, which are listed:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst over the crossings
     - Where
   * - B2_iq
     - 47.995 uA
     - fs_cold_low, 3.6 V
   * - P0_pm_no_load
     - 38.498 deg
     - fs_cold_high, 3.6 V
   * - B4_droop
     - 197.03 mV
     - ss_hot_low, 3.6 V
   * - B5_psrr_10k
     - 37.721 dB
     - ss_hot_high, 3.6 V
   * - U3_startup_no_load_peak
     - 1.9431 V
     - fs_hot_high

The run records and the probes that led to the tail tracking are in studies/crossings/README.md.

Not run
-------

- mismatch of any row but B1, in CI or at the crossings
- the sf and fs transistors and the other crossings in CI, where only the kept crossings run
- a loop that never reaches unity or one with several crossings on the real block, which only the tests of ``laddroopsizer.loop`` cover
