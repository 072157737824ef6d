Design review
=============

The first plan was read by three reviewers, one each for ordinary operation, limits and mode changes, and budgets. Each finding below came with a failing case, mostly from schematic ngspice at the starting sizes. The table gives the fix that we carry and the test or run that covers it. Where that part of the block is not built yet, the pending row of signoff/pending that stands for it is named instead, and the finding stays open until that row is gone.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 1
     - The decap does not set the droop: 100 to 600 pF moved it from 169 to 163 mV at tt, because the gate follows VOUT only through CC.
     - serious
     - Droop is budgeted through CC, the Miller ratio k and the pass width, from two DC operating points. The decap is sized for stability and high-frequency impedance.
     - Not built. ``ldo18:spec:B4_droop`` and ``own:optimiser:*``. The study of the decap and CC at half and double on the extracted netlist comes with the droop bench.
   * - 2
     - B4 and B5 pull against each other at the hot corners (8 pF of CC: 36.3 dB and 222 mV; 16 pF: 33 dB and 199 mV).
     - serious
     - Tail, CC, RZ, decap and divider current are sized together by the optimiser, with a buffered rival if three recorded attempts find no point.
     - Not built. ``ldo18:spec:B4_droop``, ``ldo18:spec:B5_psrr_10k`` and ``own:optimiser:*``.
   * - 3
     - The block rings at no load (27 deg at tt, 6 to 18 deg at the corners) while B1, B3 and B4 pass.
     - serious
     - Row P0 (30 deg at 0 A) and a divider current of 20 to 30 uA. The starting divider is six res_xhigh_po units of about 12 kOhm.
     - Not built. ``ldo18:spec:P0_pm_no_load``.
   * - 4
     - A fast start-up peaks at 2.48 V (tt) and 2.60 V (ff_hot) and still settles inside 50 us.
     - serious
     - Row U2 (1.95 V at most) with a 20 us/V ramp, at every corner and both supplies.
     - Not built. ``ldo18:spec:U1_startup`` and ``ldo18:spec:U2_startup_peak``.
   * - 5
     - A release from 5 mA to 0 A peaks at 2.21 V and rings for 35 to 55 us.
     - serious
     - Row R1 (1.95 V at most after the release).
     - Not built. ``ldo18:spec:R1_release_peak``.
   * - 6
     - The loop probe cannot reach inside the extracted cell, because every loop node was internal.
     - serious
     - The divider top is the pin VSENSE, tied to VOUT above the block. The OTA's VFB is reached only through the divider.
     - Netlist part done: ``tests/test_block.py::test_top_netlist_reaches_vfb_only_through_the_divider``. The loop bench on the extracted netlist against the schematic is not built (``ldo18:spec:B3_phase_margin``).
   * - 7
     - Halving the pass width does not fail B1 at 2.4 V (1.8012, 1.8010 and 1.8008 V for 4, 2 and 1 mm at ss_cold), since the device is sized for droop.
     - serious
     - The fault entry stays and its B1 miss is listed with the figures. The design is never narrowed to catch it.
     - Not built. ``own:faults:*`` until the regulation and droop benches exist.
   * - 8
     - Removing half the MIM array moves the droop by about 5 mV, so B4 cannot catch it.
     - moderate
     - LVS catches it. The B4 entry stays and is listed as a miss.
     - Not built. ``own:faults:*`` until the decap is drawn.
   * - 9
     - A magnitude-only model comparison cannot see a flipped m4.
     - serious
     - The comparison holds the Z11 phase within 20 deg below resonance.
     - Not built. ``own:model:*``.
   * - 10
     - The paper's IL is drawn out of VOUT, so a correct model sits near 180 deg where ngspice, injecting current, reads about +3 deg.
     - moderate
     - Z11 is compared as voltage over a current injected into VOUT.
     - Not built. ``own:model:*``.
   * - 11
     - CI ran past its budget, with one precharge transient of 64 separate access devices per bitline taking 71 to 150 s.
     - serious
     - Access devices are lumped per bitline, the precharge fires in the same transient, and CI prints each check's time.
     - .ci/run prints every check's time from report.json. The slice is not built (``own:slice:*``).
   * - 12
     - A large OTA tail breaks B3 at 50 uA (20 uA tail: 36 to 40 deg; 40 uA: 29 to 44 deg with CC of 10 pF).
     - moderate
     - The optimiser bounds gm1/CC below the output pole at 50 uA and at no load, and current moves into the divider.
     - Not built. ``ldo18:spec:B3_phase_margin`` and ``own:optimiser:*``.
   * - 13
     - The optimiser's budget and droop estimate were wrong (Z11 gave 123 to 790 mV against 230 mV measured).
     - moderate
     - Outer checks at the two worst schematic corners, full corners and extraction only for the final point, 300 runs.
     - Not built. ``own:optimiser:*``.
   * - 14
     - The area numbers were off: 60% of 0.22 mm2 holds 139 units of 30 x 30 um, 223 pF at the low cap corner.
     - moderate
     - The numbers are corrected and the decap is no longer the area's target.
     - Not built. ``ldo18:spec:B6_area`` until the whole block is laid out.
