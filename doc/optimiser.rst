Optimiser
=========

The optimiser looks for the smallest drawn block that meets the rows of the target set. It judges each candidate by bench runs on its schematic, within a counted budget, and ranks the points to run with the power-noise model as a screen. ``python3 -m laddroopsizer optimise`` runs it.

The search's result, designs/optimised.toml, is designs/neighbour_2.toml line for line, and only the first line, which names the command that wrote the file, differs. neighbour_2 is a probe that studies/optimiser/neighbour.py made around the search's first result. The search kept it when it was given as a start (``--start designs/neighbour_2.toml``), because none of its own candidates met as many rows within 300 runs, and wrote it under the default's name. From the usual starts and with room, the search alone met at most 10 of the 14 rows. The searches, attempts and probes are recorded in studies/optimiser/README.md, and its sign-off figures are the table under `Result`_. It was the default design until commit 425e8e7. The default is now designs/crossings_probe.toml, the same point with the tail tracking, CC of 18 units and a 24 uA fixed tail, which the crossings study made (doc/tail_tracking.rst). The search's knobs do not hold the tail tracking.

Knobs
-----

A candidate is a point of thirteen knobs. ``laddroopsizer.optimise.knobs.design`` turns a point into an Ldo in the packed floorplan, with the bias pull-up, VREF and IBIAS of the starting design. Integer knobs are rounded and every knob is held to its bounds before the Ldo is made. A point that the device checks refuse (a device outside the kit's model bins among them) or that the drawers refuse is recorded as undrawable and costs no bench run.

.. list-table::
   :header-rows: 1

   * - Knob
     - Range
     - Starting design
     - Known point
   * - pass device instances (mult)
     - 2 to 8
     - 4
     - 5
   * - pass device fingers of 50 um, L 0.5 um
     - 10 to 20
     - 20
     - 20
   * - tail-to-bias ratio (tail current in uA)
     - 1 to 32
     - 2
     - 20
   * - input pair finger width, L 2 um
     - 5 to 20 um in steps of 0.5 um
     - 10
     - 20
   * - input pair fingers
     - 2 to 16, even
     - 2
     - 8
   * - mirror finger width, L 2 um
     - 2.5 to 10 um in steps of 0.5 um
     - 5
     - 10
   * - mirror fingers
     - 1 to 8
     - 1
     - 4
   * - divider unit width (res_xhigh_po)
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um
     - 0.35
     - 1.41
   * - divider unit length
     - 1.3 to 30 um in steps of 0.1 um
     - 1.3
     - 9
   * - divider units n, RF1:RF2 = n:2n
     - 1 to 4
     - 2
     - 2
   * - CC units of 30 x 30 um
     - 4 to 40
     - 16
     - 13
   * - C_VRM units, none at 0
     - 0 to 120
     - 82
     - 50
   * - CFF units, none at 0
     - 0 to 10
     - 0
     - 5

The tail is drawn in the fewest fingers of at most 10 um that give the ratio on the 5 nm grid, and in at most 8 fingers. Where no count up to 8 divides the width on the grid (ratios 23, 25, 27, 29 and 31), each finger is taken down to the grid, which leaves the ratio short by less than 0.005 um per finger. The knobs give the starting design's tail (5/2, one finger) and the known point's (50/2, five fingers) exactly. RZ is not a knob, because the schematic study saw an RZ of 9.3 kOhm double the droop.

The mirror's finger and the tail's finger count are bounded by what LVS has passed, and the drawers refuse two cases that LVS once found drawn wrong, each with a LayoutError:

- The OTA cell refuses more than 8 tail fingers, the most that the range cells were signed off with. A tail of 22 fingers of 2.5 um shorted TAIL to the pull-up's ENB.
- The top cell refuses a block with CFF whose decap ends below the divider's wires plus a spacing. CFF's met4 crossings over a divider that stands on the IBIAS wire shorted VSENSE to VFB there (CFF of 1 and 3 units beside a 3:6 divider of 5.73 x 27.4 um units and no C_VRM).

tests/test_layout_ota.py and tests/test_layout_top.py hold both refusals, with the case of tests/cases/tall_divider_cff.toml.


Evaluation
----------

A candidate's schematic views are written into its own run folder, and each bench run is taken from the budget before it starts. The rows and their limits are read by src/laddroopsizer/spec.py from signoff/ldo18.toml and its limits file, and the search's jobs are an ordered list of row names, each with the conditions where the row binds. The runs are the bench decks of benches/ through ``laddroopsizer.benches.deck`` and the project's ngspice harness, one thread each, and the loop bench's margin is read with ``laddroopsizer.loop.report``, the function behind the bench's post. Each run sits at the corner and supply where its rows bound on the starting design's sign-off and the schematic study of the known point:

.. list-table::
   :header-rows: 1

   * - Order
     - Bench
     - Corner
     - VIN (V)
     - Parameters
     - Rows
   * - 1
     - psrr
     - ss_hot
     - 2.4
     -
     - B5_psrr_10k
   * - 2
     - droop
     - ss_hot
     - 2.4
     -
     - B4_droop
   * - 3
     - loop
     - ss_cold
     - 2.4
     - iload 0
     - P0_pm_no_load
   * - 4
     - startup
     - ff_hot
     - 2.4
     -
     - U1_startup, U2_startup_peak
   * - 5
     - startup
     - ff_hot
     - 3.6
     - rload 1T
     - U3_startup_no_load_peak
   * - 6
     - startup
     - ss_cold
     - 2.4
     - rload 1T
     - U3_startup_no_load_peak
   * - 7
     - quiescent
     - ff_hot
     - 3.6
     -
     - B2_iq
   * - 8
     - loop
     - ss_cold
     - 2.4
     - iload 50u
     - B3_phase_margin
   * - 9, 10
     - regulation
     - ss_cold and ff_hot
     - 2.4 and 3.6
     -
     - B1_vout_min, B1_vout_max
   * - 11
     - droop
     - ss_hot
     - 3.6
     - delay 10u
     - B4_droop, R1_release_peak, R2_return_droop

U3 is also run at ss_cold and B4 at 3.6 V, because an earlier search's point met every row at the other corners and missed there (studies/optimiser/README.md).

A run that fails, prints no figure, or prints a VOUT at its operating point outside 1.746 to 1.854 V (the bench's own vout_op row) voids the candidate, and a voided candidate meets no row. The B1 mismatch rows are screened without a run. Each res_xhigh_po unit has a relative sigma of 0.0464/sqrt(w l), so RF1:RF2 of n:2n units gives VOUT a sigma of (VOUT - VREF) x 0.0464/sqrt(w l) x sqrt(1/n + 1/2n), and the rows read 1.8 V less and plus three of it against the window. The final point is judged by 40 samples of the regulation bench.

The runs of a candidate stop as soon as it cannot become the result. That is when it misses a row that the starting design meets, or when the rows that it can still meet, at its area, cannot beat the best candidate so far. A row is missed as soon as one of its figures misses, since its verdict is the worst of them. The rows not run count as missed. The starting design is run first, in full, and the rows that it meets by their own limits are kept: the result must meet every one of them, and the starting design stands as the result until a candidate does.

The search keeps room inside five limits, ``ROOM`` in targets.py, because the extraction uses up part of the margin that the schematic leaves. The room is the larger of two measured shifts from a result's schematic to its extracted netlist (``signoff extract`` and ``signoff sim``, recorded in studies/optimiser/README.md), rounded up to a whole mV, dB or degree, and to 10 mV for U2 and U3:

.. list-table::
   :header-rows: 1

   * - Row
     - Shift, point of commit 55a814d
     - Shift, designs/optimised_without_room.toml
     - Room
   * - B4_droop
     - +1.9 mV (199.32 to 201.25 mV at ss_hot, 3.6 V)
     - +1.96 mV, and +1.18 mV more at the known point when the MIM overlap that Magic counts twice is taken out
     - 4 mV
   * - B5_psrr_10k
     - -0.53 dB
     - -0.55 dB
     - 1 dB
   * - P0_pm_no_load
     - -2.6 deg
     - -1.6 deg
     - 3 deg
   * - U2_startup_peak
     - +3 mV
     - +2.9 mV
     - 10 mV
   * - U3_startup_no_load_peak
     - +6 mV
     - +5 mV
     - 10 mV

The room only tightens a limit, and ``--without-room`` leaves it out. The rows that the starting design meets are judged by the rows' own limits, and every report gives the margin to the row's own limit.

Candidates are ranked by the rows of the target set that they meet, then by area. The target set is ``TARGET_SET`` in src/laddroopsizer/optimise/targets.py, one list, with every binding row and our own R2 and U3. R1 and R2 are in it. The bounds below show R2 out of reach within these ranges, so no candidate meets the whole set, and the rows met decide among the rest.

Model screen
------------

The screen is ``laddroopsizer.model.screen``, the one call from the search into the model. For each candidate it makes one ngspice run of operating points and returns a figure for each row that the model can give (doc/model.rst, Screen): B5 from H_VDD at 10 kHz, P0 from the loop gain at 0 A and B3 from the least margin at 50 uA and 5 mA, B4 as dVsg/k from 0.5 to 5 mA, R2 as the same estimate from 0 A to 5 mA and R1 as VOUT at 5 mA plus it, B2 as the VIN current at 0 A, and B1 as VOUT at 0 A and 5 mA. The search screens at ss_hot and 2.4 V. ``python3 -m laddroopsizer screen`` prints exactly those figures. A block with CFF is screened with the model's whole transfer for it, and a block without C_VRM is screened as it is, without a stand-in. U1, U2 and U3 have no screened figure and count as met on the screen. The op runs are counted apart from the bench runs and are not taken from the budget.

The screen's figures are moved by the measured miss. After each bench run the search records bench against model for every row that both gave, and each screened figure is corrected by the median so far: as a ratio for B2, B4 and R2, which scale with the corner (the divider's current with the res corner, the droop with the gate swing), and as a difference for the others. A ratio is used for B2 because one large divider moves an additive offset by hundreds of uA (studies/optimiser/README.md). The offsets are ``laddroopsizer.optimise.offsets``.

Search
------

The search is scipy.optimize.differential_evolution on the screen inside and bench runs outside:

- The starting design is run in full, and the rows that it meets are kept.
- Each design point file given with ``--start FILE`` is then run in full as well, whether or not the screen would rank it, and joins the first population of every round. The knobs must express it, or the command fails before any run.
- Each round runs differential evolution on the screened cost for 4 generations of 20 members, seeded with the round number plus the seed. The first population holds the starting design, the known point, the known point without CFF, the best candidate so far and the screen's best points so far, up to half of it, and a Latin hypercube over the bounds for the rest.
- The two points of lowest screened cost that were not run yet are run on the benches, and the offsets are updated from them.
- Rounds go on until the budget is spent, or four rounds in a row find nothing new to run.

The cost is a number that keeps the ranking. Each kept row that a point misses adds more than any count of other misses, each missed row adds 10^6, each miss adds 2 x 10^4 per unit of its relative distance from the limit, and the area in um2 is added last. A candidate that loses a kept row therefore never ranks above one that keeps them, and nothing is traded below a limit.

The peer is the same search without the screen: differential_evolution with the same bounds, integrality, target set, seed, budget and early stops, whose cost is that of the bench figures. Its first population is the three starts and a Latin hypercube, as above, and it runs until the budget is spent. Every candidate prints a progress line with the runs used, its area, its rows met and worst row, and the best so far. The command writes the best candidate as a design point file whose first line names the command, and the runs' history as history.csv in the run folder.

tests/test_optimise.py holds the search's own logic with stand-in bench runs: integer knobs, a refused candidate without a run, the budget counted exactly and stopping both searches, a row just past its limit, voided and missing figures, a lost kept row, the room moving a limit inwards only and the starting design's rows kept by their own limits, the mismatch screen just past 54 mV, the tail's fingers and a tail taken down to the grid read back as its ratio, a given start run right after the starting design by both searches and a start that the knobs cannot express, the offsets, the cost's ranking in both orders, the area against the GDS written by the drawers (within 2%), and the command itself with a budget of 3 runs.

Rows out of reach
-----------------

The written bounds are in studies/bounds/README.md. Their figures come from ``PYTHONPATH=src python3 studies/bounds/bounds.py STUDY`` at commit 12de13a, with STUDY one of the studies that the record names. In brief:

- R2 (return droop). A charge bound, with the OTA's whole tail pulling GATE from the first instant, asks the tail to carry at least 2.39 times the current that B2 leaves it, at every pass width and divider of the search's ranges, with CC of 4 to 40 units and all of B6 as C_VRM. R2 is out of reach for this topology within those ranges. It stays in the target set, no candidate meets it, and it is listed in signoff/pending.
- R1 (release peak). The same charge bound holds against every run, but it rules R1 out only from 33 units of CC (at ss_hot and 3.6 V), and designs/optimised.toml has 16 (the default design 18). R1 is therefore not shown out of reach, and it stays in the target set. The simpler estimate dVsg/k lies above the runs and is no bound. What holds the peak up appears to be the OTA's response, which no bound here covers.
- U3 (no-load start-up peak). No bound stands against it, because the known point meets it on the schematic at every corner and supply.
- The MIM overlap. Magic adds 76.87 fF between the plates of every 30 x 30 um unit on top of the MIM device, which flatters B4. ``laddroopsizer.extraction`` writes the extracted netlist without it, and ``own:extraction:B4_droop:ss_hot:*`` judges B4 there.

The change of topology that the bounds point to is a fast path on GATE: a detector that senses dVOUT/dt through a small MIM and drives a pull-down and a pull-up on GATE, with no static current. Its sizes are estimates, and it is not built.

Result
------

.. list-table::
   :header-rows: 1

   * - Part
     - Default design
     - Starting design
     - Known point
   * - pass device
     - 5 x 1000/0.5 um, 20 fingers
     - 4 x 1000/0.5 um, 20 fingers
     - 5 x 1000/0.5 um, 20 fingers
   * - input pair
     - 120/2 um, 12 fingers
     - 20/2 um, 2 fingers
     - 160/2 um, 8 fingers
   * - mirror
     - 59.5/2 um, 7 fingers
     - 5/2 um
     - 40/2 um, 4 fingers
   * - tail (current)
     - 65/2 um, 8 fingers (26 uA)
     - 5/2 um (2 uA)
     - 50/2 um, 5 fingers (20 uA)
   * - divider
     - 3 + 6 units of 2.85 x 16 um
     - 2 + 4 units of 0.35 x 1.3 um
     - 2 + 4 units of 1.41 x 9 um
   * - CC, C_VRM, CFF
     - 16, 24 and 2 units of 30 x 30 um
     - 16, 82 and no units
     - 13, 50 and 5 units
   * - top cell
     - B6 in the table below
     - 129223 um2 (channel floorplan)
     - 85002 um2

CC is set for B4, the tail and the pair for B5 within B2, and C_VRM for U3 at ss_cold, which costs P0 at no load. The probes that single out these trades are in studies/optimiser/README.md.

The table below gives the figures that ``signoff run signoff/ldo18.toml`` left in build/signoff/ldo18/spec/table.md at commit 60477ae, on the extracted block of designs/optimised.toml at every corner, supply and load that each row names, with the margin to each row's own limit. The run ended SIGNOFF OPEN, with drc, lvs, pex, lef, lock and rebuilt passed for all five cells, spec open only on R1, R2 and N1, which are listed, and faults open only on the listed pass_w_halved_b1 and half_mim_removed_b4 (doc/benches.rst, Faults). The last column is ``PYTHONPATH=src python3 -m laddroopsizer.extraction ROW CORNER --vdd VIN`` at the row's worst corner and supply, on the same extracted netlist at commit 60477ae, with the MIM overlap that Magic counts twice taken out. The P0 and U3 runs of that command are not held by a test. The rows from regulation_vout_op on are our own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range over the runs
     - Margin
     - Overlap taken out
   * - B1_vout_min
     - 1.746 V at least
     - 1.8002 V
     - ss_cold, 2.4 V
     - 1.8002 to 1.8007 V
     - 54.2 mV
     -
   * - B1_vout_max
     - 1.854 V at most
     - 1.8041 V
     - ff_hot, 3.6 V
     - 1.802 to 1.8041 V
     - 49.9 mV
     -
   * - B1_mc_vout_min
     - 1.746 V at least
     - 1.7942 V
     - tt, 2.4 V, sample 29
     - 1.7942 to 1.8084 V
     - 48.2 mV
     -
   * - B1_mc_vout_max
     - 1.854 V at most
     - 1.8105 V
     - tt, 2.4 V, sample 23
     - 1.7962 to 1.8105 V
     - 43.5 mV
     -
   * - B2_iq
     - 50 uA at most
     - 47.523 uA
     - ff_hot, 3.6 V
     - 43.486 to 47.523 uA
     - 2.48 uA
     -
   * - B3_phase_margin
     - 45 deg at least
     - 76.549 deg
     - ss_cold, 50 uA, 2.4 V
     - 76.549 to 96.838 deg
     - 31.5 deg
     -
   * - P0_pm_no_load
     - 30 deg at least
     - 34.691 deg
     - ss_cold, 0 A, 2.4 V
     - 34.691 to 47.819 deg
     - 4.69 deg
     - 34.55 deg
   * - B4_droop
     - 200 mV at most
     - 197.41 mV
     - ss_hot, 3.6 V
     - 133.87 to 197.41 mV
     - 2.59 mV
     - 198.32 mV
   * - R1_release_peak
     - 1.95 V at most
     - 2.1999 V, missed
     - ss_hot, 3.6 V
     - 2.1289 to 2.1999 V
     - -249.9 mV
     -
   * - B5_psrr_10k
     - 35 dB at least
     - 35.516 dB
     - ss_hot, 2.4 V
     - 35.516 to 39.099 dB
     - 0.516 dB
     -
   * - B6_area
     - 220000 um2 at most
     - 62020 um2
     - drawn top cell
     -
     - 157980 um2
     -
   * - U1_startup
     - 50 us at most
     - 0 us
     - tt, 2.4 V
     - 0 to 0 us
     - 50 us
     -
   * - U2_startup_peak
     - 1.95 V at most
     - 1.8714 V
     - ff_hot, 2.4 V
     - 1.8446 to 1.8714 V
     - 78.6 mV
     -
   * - N1_precharge_mc
     - 5 ns at most
     - not measured
     -
     -
     -
     -
   * - N1_precharge
     - 5 ns at most
     - not measured
     -
     -
     -
     -
   * - S1_z11_peak
     - 2 ohm at most
     - 1128.6 ohm, missed
     - ss_hot, 50 uA, 2.4 V
     - 15.542 to 1128.6 ohm
     - -1127 ohm
     -
   * - S2_psrr_10meg
     - 15 dB at least
     - -0.20575 dB, missed
     - ff_hot, 3.6 V
     - -0.20575 to -0.19754 dB
     - -15.2 dB
     -
   * - S3_noise
     - none
     - 14.366 uV
     - tt
     - 12.203 to 17.307 uV
     -
     -
   * - regulation_vout_op
     - 1.746 to 1.854 V
     - 1.8041 V
     - ff_hot, 3.6 V
     - 1.802 to 1.8041 V
     - 49.9 mV
     -
   * - quiescent_vout_op
     - 1.746 to 1.854 V
     - 1.8041 V
     - ff_hot, 3.6 V
     - 1.802 to 1.8041 V
     - 49.9 mV
     -
   * - loop_vout_op
     - 1.746 to 1.854 V
     - 1.8041 V
     - ff_hot, 0 A, 3.6 V
     - 1.8002 to 1.8041 V
     - 49.9 mV
     -
   * - psrr_vout_op
     - 1.746 to 1.854 V
     - 1.8007 V
     - ff_hot, 3.6 V
     - 1.8002 to 1.8007 V
     - 53.3 mV
     -
   * - zout_vout_op
     - 1.746 to 1.854 V
     - 1.8033 V
     - ff_hot, 50 uA, 3.6 V
     - 1.8002 to 1.8033 V
     - 50.7 mV
     -
   * - noise_vout_op
     - 1.746 to 1.854 V
     - 1.8007 V
     - ff_hot
     - 1.8002 to 1.8007 V
     - 53.3 mV
     -
   * - droop_vout_op
     - 1.746 to 1.854 V
     - 1.802 V
     - ff_hot, 3.6 V
     - 1.801 to 1.802 V
     - 52.0 mV
     -
   * - R2_return_droop
     - 200 mV at most
     - 1195.4 mV, missed
     - ss_cold, 3 us, 2.4 V
     - 81.614 to 1195.4 mV
     - -995 mV
     -
   * - U3_startup_no_load_peak
     - 1.95 V at most
     - 1.9438 V
     - ss_cold, 2.4 V
     - 1.92 to 1.9438 V
     - 6.2 mV
     - 1.9106 V
   * - startup_late_bias_peak
     - 1.95 V at most
     - 1.8139 V
     - ss_hot, 3.6 V
     - 1.8026 to 1.8139 V
     - 136.1 mV
     -
   * - startup_late_bias_settle
     - 50 us at most
     - 4.7454 us
     - ss_cold, 2.4 V
     - 3.5579 to 4.7454 us
     - 45.3 us
     -
   * - startup_no_bias_peak
     - 1.95 V at most
     - 0.63867 V
     - ss_hot, 2.4 V
     - 0.5899 to 0.63867 V
     - 1311.3 mV
     -
