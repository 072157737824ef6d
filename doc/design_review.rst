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
     - Row B4 from the droop bench on the extracted block at every corner and supply: met at the starting sizes, by 0.6 mV at ss_hot and 2.4 V (199.40 mV), and the hand estimate dVsg/k agrees with the bench at tt within 3% (doc/benches.rst names both runs). The optimiser's result, now the default, meets B4 by 2.59 mV (197.41 mV at ss_hot and 3.6 V, ``signoff run`` at commit 60477ae). As the finding says, the decap counts little: on the schematic 2 to 10 units of C_VRM move B4 by 0.35 mV (doc/optimiser.rst), and on the extracted block the fault half_mim_removed_b4 moves it by 0.4 to 1.0 mV. The study of CC at half and double on the extracted netlist has not been run.
   * - 2
     - B4 and B5 pull against each other at the hot corners (8 pF of CC: 36.3 dB and 222 mV; 16 pF: 33 dB and 199 mV).
     - serious
     - Tail, CC, RZ, decap and divider current are sized together by the optimiser, with a buffered rival if three recorded attempts find no point.
     - Rows B4 and B5 on the extracted block. At the starting sizes B4 is met by 0.6 mV and B5 misses at every corner and supply (13.86 dB at worst, ss_hot and 2.4 V), listed as ``ldo18:spec:B5_psrr_10k``. The known point of the outside study met B5 (35.46 dB at worst) and B4 (199.98 mV at worst) on the extracted block (commit 52dcf52), but missed B4 by 0.4 to 1.2 mV once Magic's double count of the MIM overlap was taken out. The default design is now the optimiser's result, designs/optimised.toml, which meets B5 (35.52 dB at worst, ss_hot and 2.4 V) and B4 (197.41 mV at worst, ss_hot and 3.6 V) on the extracted block in ``signoff run`` at commit 60477ae, and B4 with 197.83 and 198.32 mV at 2.4 and 3.6 V with the overlap taken out (tests/test_extraction_margins.py, ``own:extraction:B4_droop:ss_hot:*``). doc/optimiser.rst gives the search and the trade that it found: CC for B4 against the tail for B5, with C_VRM for U3.
   * - 3
     - The block rings at no load (27 deg at tt, 6 to 18 deg at the corners) while B1, B3 and B4 pass.
     - serious
     - Row P0 (30 deg at 0 A) and a divider current of 20 to 30 uA. The starting divider is six res_xhigh_po units of about 12 kOhm.
     - Row P0 from the loop bench at 0 A, at every corner and supply on the extracted block: 82.4 to 84.5 deg at the starting sizes (doc/benches.rst names the run).
   * - 4
     - A fast start-up peaks at 2.48 V (tt) and 2.60 V (ff_hot) and still settles inside 50 us.
     - serious
     - Row U2 (1.95 V at most) with a 20 us/V ramp, at every corner and both supplies.
     - Rows U1 and U2 from the start-up bench on the extracted block at every corner and supply. U1 is met (8.15 us at worst). At the starting sizes U2 missed everywhere but ss_cold at 2.4 V (2.180 V at worst, ff_hot). The known point met it at every corner and supply (1.871 V at worst, commit 52dcf52), and so does the optimiser's result, now the default (1.871 V at worst, ff_hot and 2.4 V, ``signoff run`` at commit 60477ae).
   * - 5
     - A release from 5 mA to 0 A peaks at 2.21 V and rings for 35 to 55 us.
     - serious
     - Row R1 (1.95 V at most after the release).
     - Row R1 from the release step of the droop bench on the extracted block: it misses at every corner and supply, 2.162 V at worst at the starting sizes, 2.134 V at the known point (ss_hot and 3.6 V, commit 52dcf52) and 2.200 V at the optimiser's result (ss_hot and 3.6 V, commit 60477ae), and is listed as ``ldo18:spec:R1_release_peak``.
   * - 6
     - The loop probe cannot reach inside the extracted cell, because every loop node was internal.
     - serious
     - The divider top is the pin VSENSE, tied to VOUT above the block. The OTA's VFB is reached only through the divider.
     - ``tests/test_block.py::test_top_netlist_reaches_vfb_only_through_the_divider`` holds the netlist, and ``tests/test_layout_top.py`` traces the drawn top cell, where VSENSE reaches only the divider. LVS of ldo18 matches all six ports, VSENSE among them. The loop bench breaks the loop between VOUT and VSENSE, and at tt its margins on the schematic and on the extracted netlist agree within 0.1 deg at 0 A, 50 uA and 5 mA (doc/benches.rst). ``tests/test_benches.py::test_loop_margin_of_schematic_and_extracted_agree`` holds them within 3 deg.
   * - 7
     - Halving the pass width does not fail B1 at 2.4 V (1.8012, 1.8010 and 1.8008 V for 4, 2 and 1 mm at ss_cold), since the device is sized for droop.
     - serious
     - The fault entry stays and its B1 miss is listed with the figures. The design is never narrowed to catch it.
     - The fault ``pass_w_halved_b1`` (tests/faults/pass_w_halved_b1.patch) halves the pass device's width and runs B1_vout_min on the extracted block. It moves VOUT at 2.4 V by 0.4 to 0.7 mV at the starting sizes (commit 581f191) by 0.3 to 0.6 mV at the known point (commit 52dcf52) and by 0.4 to 0.7 mV at the optimiser's result (commit 60477ae), and is not caught, so it stands as ``ldo18:faults:pass_w_halved_b1`` with its figures (doc/benches.rst names the run). Its B4 entry ``pass_w_halved_b4`` applies the same patch and is caught: B4 reads 213.9 mV at ss_hot and 2.4 V against 200 mV, and misses at four of the eight corners and supplies (commit 60477ae).
   * - 8
     - Removing half the MIM array moves the droop by about 5 mV, so B4 cannot catch it.
     - moderate
     - LVS catches it. The B4 entry stays and is listed as a miss.
     - The fault ``half_mim_removed`` places only half of the C_VRM units and fails ``lvs:ldo18_decap`` in ``signoff run``. Its B4 entry ``half_mim_removed_b4`` (tests/faults/half_mim_removed_b4.patch) leaves half of C_VRM out of the schematic and the layout alike, so that LVS passes. B4 moves by 0.4 to 1.0 mV (197.41 to 198.39 mV at ss_hot and 3.6 V, commit 60477ae) and is not caught, so it stands as ``ldo18:faults:half_mim_removed_b4`` with its figures.
   * - 9
     - A magnitude-only model comparison cannot see a flipped m4.
     - serious
     - The comparison holds the Z11 phase within 20 deg below resonance.
     - ``tests/test_compare.py::test_flipped_m4_fails_only_on_the_phase`` holds the phase item on a stub response. ``tests/test_model_schematic.py`` and ``tests/test_model_extracted.py`` judge ``own:model:CORNER:schematic:z11_phase`` and ``own:model:CORNER:extracted:z11_phase`` at tt, ss_cold and ff_hot, at 5 mA and 50 uA, and ``tests/test_model_extracted.py::test_flipped_m4_misses_on_the_extracted_netlist`` flips m4 on the extracted run at tt (about 180 deg off at 1 Hz). In ``signoff run`` the faults ``m4_sign`` and ``m4_sign_extracted`` apply tests/faults/m4_sign.patch and must print ``own:model:tt:schematic:z11_phase: MISS`` and ``own:model:tt:extracted:z11_phase: MISS``.
   * - 10
     - The paper's IL is drawn out of VOUT, so a correct model sits near 180 deg where ngspice, injecting current, reads about +3 deg.
     - moderate
     - Z11 is compared as voltage over a current injected into VOUT.
     - ``tests/test_model_paper.py::test_z11_sign`` (Table I example, within 20 deg at 1 kHz and more than 90 deg off with m4 flipped) and ``tests/test_model_ours.py::test_z11_sign`` (our circuit at the tt point, read at 10 Hz). On the extracted netlist ``tests/test_model_extracted.py::test_z11_is_resistive_at_the_first_point`` holds model and ngspice within 5 deg of 0 at 1 Hz at every corner and both loads (+0.13 to +0.18 deg at commit 4a292b0). The comparison on both netlists is judged as for finding 9.
   * - 11
     - CI ran past its budget, with one precharge transient of 64 separate access devices per bitline taking 71 to 150 s.
     - serious
     - Access devices are lumped per bitline, the precharge fires in the same transient, and CI prints each check's time.
     - .ci/run prints every check's time from report.json. The slice is not built (``own:slice:*``).
   * - 12
     - A large OTA tail breaks B3 at 50 uA (20 uA tail: 36 to 40 deg; 40 uA: 29 to 44 deg with CC of 10 pF).
     - moderate
     - The optimiser bounds gm1/CC below the output pole at 50 uA and at no load, and current moves into the divider.
     - Row B3 from the loop bench at 50 uA and 5 mA on the extracted block: 86.96 to 89.84 deg with the 2 uA starting tail (doc/benches.rst), and 76.55 deg at worst with the optimiser's 26 uA tail (ss_cold, 50 uA and 2.4 V, ``signoff run`` at commit 60477ae). At twice that tail, on the schematic, B3 is 60.06 deg at worst (ss_cold, 50 uA and 3.6 V) against 76.97 deg as designed (``PYTHONPATH=src python3 studies/optimiser/twice_tail.py``, commit 60477ae). The doubled tail is netlisted only, since the OTA cell draws at most 8 tail fingers.
   * - 13
     - The optimiser's budget and droop estimate were wrong (Z11 gave 123 to 790 mV against 230 mV measured).
     - moderate
     - Outer checks at the two worst schematic corners, full corners and extraction only for the final point, 300 runs.
     - Built as written. Each candidate is judged by eleven bench runs on its schematic at the corners where its rows bind, the budget of 300 runs is counted and stops the search (tests/test_optimise.py), and only the final point is run at every corner and on its extracted block (``signoff run`` at commit 60477ae). The screen's droop estimate is dVsg/k, corrected by the ratio of bench to screen measured so far, and doc/optimiser.rst gives the searches and what they used.
   * - 14
     - The area numbers were off: 60% of 0.22 mm2 holds 139 units of 30 x 30 um, 223 pF at the low cap corner.
     - moderate
     - The numbers are corrected and the decap is no longer the area's target.
     - Row B6 on the drawn block: 129,223 um2 against 220,000 um2 in ``signoff run`` (doc/layout.rst names the run). The decap fills 99,603 um2 of it as a 10 x 10 array of 30 x 30 um units.

Second review
-------------

A second reading of the plan and the specification raised three cases, with nothing simulated. Each was run on the schematic at the starting sizes (studies/second_review/README.md has the decks, conditions and figures), and each now stands as rows of our own in signoff/ldo18.toml, which the load step and start-up benches run on the extracted block at every corner with VIN at 2.4 and 3.6 V and the nominal 1 uA IBIAS (doc/benches.rst). The figures below come from ``signoff run signoff/ldo18.toml --only spec -j 2`` at commit db5930c.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 30 22 44

   * - #
     - Case
     - Outcome
     - Fix, check and pending row
   * - 1
     - The load returns within microseconds of a release to 0 A. The gate has been driven past cut-off, so VOUT falls far before the pass device carries 5 mA again.
     - Held, smaller than the case said. With a 20 uA tail the worst return (about 2 us after the release) drooped 438 to 559 mV, and a step from rest at 0 A already drooped 264 to 392 mV.
     - No fix found. An ideal gate clamp at the no-load gate voltage only brought every return down to the step from rest, because from 0 A the pass device carries just the divider current. The row R2_return_droop returns 5 mA 0.1 to 10 us after the release and holds the droop to 200 mV. It meets the limit up to 3 us and misses at 10 us at every corner and supply (264 to 372 mV), and is listed.
   * - 2
     - VIN rises before IBIAS, so nothing drives the pass gate, CC holds it low and VOUT follows VIN.
     - Held. VOUT reached 2.14 to 2.99 V for ramps ending at 3.0 and 3.6 V.
     - Fixed in ldo18_ota. A mirror of MB (MEN) pulls the enable node low once IBIAS flows, a stack of four long PMOS holds it high otherwise, and an inverter drives a PMOS (MPU) that holds GATE at VIN while no bias flows. The sign-off rows startup_no_bias_peak, startup_late_bias_peak and startup_late_bias_settle ramp VIN at 20 us/V at no load with no bias, and with IBIAS and VREF arriving 30 us after the ramp. Both are met at every corner and supply (0.527 and 1.803 V at most). The late-bias settling missed on the extracted starting design at ss_cold (51.6 us against 50 us, 49.4 us on the schematic) and ran as a pytest check while it did. The known point, now the default, settles in 3.7 to 5.1 us, and the row startup_late_bias_settle is in ``signoff run`` again (doc/benches.rst).
   * - 3
     - Start-up overshoot was checked only with the 360 Ohm load, although 0 A is in the load range.
     - Held. With a 12 uA tail the no-load peak was 1.975 to 2.036 V, and at the nominal 2 uA tail it was 1.946 to 2.466 V on the schematic (``python3 -m pytest -s tests/test_second_review.py`` at commit b3cc927, before that test was dropped).
     - The start-up now runs at no load at every corner and supply, held to 1.95 V by the row U3_startup_no_load_peak. It misses at every corner and supply (1.955 to 2.504 V) and is listed. Halving CC or raising the tail moves the peak the right way but breaks B4 at the hot corners, so the tail, CC and decap go to the optimiser with this row as a constraint. The 360 Ohm runs are U1 and U2 of the same bench.

Review of the plan for the benches and the optimiser
----------------------------------------------------

A third reading covered the benches, the optimiser and the measured state of the landed block, with each case worked on the schematic. Finding 18 is covered by the benches, finding 17 by the fault entries against B4, and findings 15, 16 and 19 by the written bounds and the optimiser's result, which is now the default design and is signed off on its extracted block with R1, R2 and N1 listed (``signoff run`` at commit 60477ae).

.. list-table:: Findings of the review of the plan for the benches and the optimiser
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 15
     - R1 cannot be met by sizing: a release at ss_hot peaked at 2.109 to 2.138 V for tails of 2 to 200 uA.
     - serious
     - R1 gets its own estimate in the optimiser's screen, and a written bound decides whether the classic block can meet it.
     - doc/optimiser.rst writes the bound and checks it against every run: the simple estimate dVsg/k lies 49 to 120 mV above the runs and is no bound, while the charge bound with each design's own tail lies 68 to 136 mV below them and holds. It rules R1 out only for CC of 33 units or more, so R1 stays in the target set. R1 misses on the extracted block at the known point (2.134 V, commit 52dcf52) and at the optimiser's result (2.200 V, commit 60477ae), and is listed as ``ldo18:spec:R1_release_peak`` with its figure. No candidate of any search met it (2.132 V at best, doc/optimiser.rst).
   * - 16
     - The optimiser has no feasible point while R2 and U3 stand against B4 and B2.
     - serious
     - The target set is every row that no written bound shows out of reach, ranked by rows met and then by area.
     - The ranking and the counted budget are in ``laddroopsizer.optimise``, with tests/test_optimise_core.py and tests/test_optimise.py. doc/optimiser.rst shows R2 out of reach for this topology within the search's ranges (the tail would need at least 2.39 times what B2 leaves). R2 stays in the target set, no candidate meets it, and the rows met decide among the rest; it stays listed with its figure (1195 mV at the optimiser's result, commit 60477ae). U3 has no bound and is met on the extracted block by the known point (1.940 V at worst, commit 52dcf52) and by the optimiser's result (1.944 V at worst, ss_cold and 2.4 V, commit 60477ae). The search with room met 12 of the 14 rows, every one but R1 and R2, only from a start found by hand probes, and doc/optimiser.rst records the three searches that did not.
   * - 17
     - The B4 fault entries would be caught only because the baseline already fails B4, and patches that name literal sizes stop applying after a resize.
     - serious
     - Every fault patch is a relative edit of the generator, and a B4 entry is added only once B4 is met with margin.
     - The patches tests/faults/pass_w_halved_b1.patch and divider_upper_long.patch halve the pass device's width (its fingers, or its instances where the fingers do not split evenly) and lengthen every RF1 unit by 20% in the drawer and the netlist writer, naming no size. Both were rewritten for the drawers of the optimiser's ranges and still apply. The B4 entries were added once the optimiser's result met B4 with margin (2.59 mV as extracted, 1.68 mV with the overlap taken out): ``pass_w_halved_b4`` applies the same pass patch and is caught (213.9 mV against 200 mV), and ``half_mim_removed_b4`` (tests/faults/half_mim_removed_b4.patch) halves C_VRM in the drawer and the netlist writer alike, moves B4 by 0.4 to 1.0 mV and is not caught, so it is listed with its figures as ``ldo18:faults:half_mim_removed_b4`` (``signoff run`` at commit 60477ae). pass_w_halved_b1 is still not caught on the optimiser's result (0.4 to 0.7 mV).
   * - 18
     - Operating-point benches land in dead states without nodesets (VOUT at -28.2 V, or the gate at 0 V).
     - moderate
     - Every such bench sets nodesets on VOUT, GATE and VFB and prints vout_op, held to the B1 window by a row of our own.
     - The rows regulation_vout_op, quiescent_vout_op, loop_vout_op, psrr_vout_op, zout_vout_op, noise_vout_op and droop_vout_op in ``signoff run``. studies/benches/without_nodeset.py shows what the decks do without nodesets (doc/benches.rst).
   * - 19
     - B5 cannot be met by trading CC against the tail alone, and the 20/2 pair is in moderate inversion.
     - moderate
     - The input pair widens 5 to 10 times, and the search starts near a 16 uA tail with a divider of 25 uA or less.
     - The known point widens the pair to 160/2 in 8 fingers with a 20 uA tail, and meets B5 on the extracted block at every corner and supply (35.46 dB at worst, ss_hot and 2.4 V, commit 52dcf52). The optimiser's result has a 120/2 pair in 12 fingers and a 26 uA tail, and meets B5 with 35.52 dB at worst (ss_hot and 2.4 V, commit 60477ae).
