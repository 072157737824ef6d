Transient benches
=================

The load step and start-up rows are judged by two plain ngspice decks, benches/droop.sp and benches/startup.sp. signoff runs them on the extracted block at every corner with VIN at 2.4 and 3.6 V. Both feed the block as the periphery will: VREF is an ideal 1.2 V source, IBIAS an ideal 1 uA source from VIN into the block, and VSENSE is tied to VOUT. The second review's cases run in the same two benches as rows of our own in signoff/ldo18.toml, with the specification's limits, and their pytest copies on the schematic are gone.

Load step
---------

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

The release comes 20 us after the step. In trial runs of the same circuit with the release moved to 41 us (not committed), VOUT came within 1 mV of its final 5 mA value 12 to 19 us after the step at every corner, so the release starts from a settled point. In the runs of the results below, the droop's minimum comes 20 to 27 ns after the step begins, the return's 27 to 37 ns after its edge and the release peak 0.41 to 0.55 us after the release.

The time step is bounded at 50 ns, and the deck sets reltol to 1e-4. At ngspice's default of 1e-3, VOUT jumps up to 2 mV away from the operating point in the first 60 ns of the transient, and the droop's reference moves with it. B4 at ss_hot and 2.4 V shows how much this matters, because it is the closest row:

.. list-table::
   :header-rows: 1

   * - ss_hot, 2.4 V
     - B4 droop (mV)
     - R2 at 10 us (mV)
   * - the bench, 50 ns and reltol 1e-4
     - 199.40
     - 368.32
   * - 2 ns and reltol 1e-5
     - 199.24
     - 368.58
   * - 50 ns and reltol 1e-3
     - 200.56
     - 368.85

The first row is ``signoff run signoff/ldo18.toml --only spec -j 2`` at commit db5930c. The other two are its run deck for that point (build/signoff/ldo18/spec/droop/ss_hot_vdd_2.4/run.sp) run again by hand with ``ngspice -b`` after editing the tran line or the option. The bench reads B4 0.16 mV above the finer run, and at the default reltol B4 would fail by 0.56 mV.

Start-up
--------

benches/startup.sp ramps VIN from 0 at 20 us/V to {vdd}. Three parameters set the case:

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

vout_peak is the highest VOUT of the run. t_settle_us counts from the end of the ramp, or from the start of the bias edge when the bias arrives later, to the first time point after VOUT last left 1.746 to 1.854 V. It is 0 when VOUT never leaves the window after that start. The run ends 60 us after the start, and a run that ends outside the window prints the whole 60 us, so a run that never settles fails the 50 us limit rather than reading 0. The time step is bounded at 100 ns, which is the resolution of t_settle_us. A 10 ns bound moved the no-load figures at tt and ff_hot, 3.6 V, by less than 0.1 us and 0.1 mV in trial runs.

The bench starts from VIN at 0, where every node is at 0 V, so it needs no nodeset and prints no vout_op.

Rows
----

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
-------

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

The late-bias settling misses on the extracted block at ss_cold, 51.64 us at 2.4 V and 51.15 us at 3.6 V, while the schematic meets it there with 49.35 us. After the bias arrives, VOUT climbs at the rate at which the 2 uA tail can slew the gate through CC. In trial runs that wrote the waveform (not committed) it climbed 53.7 mV/us on the extracted block against 56.2 mV/us on the schematic at ss_cold and 2.4 V. The extraction adds 1.48 pF of wiring between VOUT and GATE to the 29 pF of the 16 CC units, about 5% more, as much as the difference. The locked pending list has no row for this case, so ``signoff run`` fails on it until the design or the lock changes. The limit is not eased.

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
-----------------------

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
---------

Seconds of one ngspice run, each run deck that signoff left run again alone with ``ngspice -b`` two at a time on the shared 8-core machine, at commit db5930c:

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - Extracted, mean and most
     - Schematic, mean and most
   * - droop, B4 and R1
     - 8
     - 2.1 s, 2.9 s
     - 0.8 s, 0.8 s
   * - droop, R2
     - 48
     - 1.9 s, 2.9 s
     - 0.7 s, 0.9 s
   * - startup, 360 Ohm
     - 8
     - 2.2 s, 2.4 s
     - 1.2 s, 1.6 s
   * - startup, no load
     - 8
     - 2.3 s, 2.5 s
     - 1.1 s, 1.5 s
   * - startup, late bias
     - 8
     - 2.4 s, 2.5 s
     - 7.1 s, 13.8 s
   * - startup, no bias
     - 8
     - 2.2 s, 2.4 s
     - 7.2 s, 15.6 s

The 88 runs take 180 s of ngspice on the extracted block, and ``signoff run signoff/ldo18.toml --only spec -j 2`` of these rows took 90 s with the extraction. On the schematic the late-bias and no-bias runs at the hot corners take 10 to 16 s, because the schematic takes about five times as many time points there as the extracted block does. signoff runs only the extracted block.

Faults
------

tests/faults/pass_w_halved_b1.patch and tests/faults/divider_upper_long.patch are relative edits of the generator. Each changes the netlist writer and the layout drawer alike, because signoff extracts the faulted layout only when it matches views/*.spice, so a fault's build must write the netlists into views/ as well as the GDS. The first halves the pass device's instances, and the second draws and writes every RF1 unit 20% longer than RF2's. Their [[fault]] entries against B1 come with the regulation bench. The B4 entries wait for B4 to be met with margin, and the starting sizes meet it by 0.6 mV.
