Optimiser
=========

The optimiser looks for the smallest drawn block that meets the target set. The area is the bounding box of the drawn top cell, the figure that signoff reports as ldo18.area_um2. The verdict on every row comes from the project's bench decks, run by ngspice on the schematic of the candidate at the corners where the row binds. The closed-form model only ranks and prunes the candidates before any bench run is spent on them. ``python3 -m laddroopsizer optimise --budget N --seed S`` runs it, and ``--peer`` runs the same search without the model.

Knobs
-----

A candidate is a point of thirteen knobs. ``laddroopsizer.optimise.knobs.design`` turns a point into an Ldo in the packed floorplan, with the bias pull-up, VREF and IBIAS of the starting design. Integer knobs are rounded and every knob is held to its bounds before the Ldo is made. A point that the device checks or the drawers refuse is recorded as undrawable and costs no bench run.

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

The mirror's finger and the tail's finger count are bounded by what LVS has passed. Two drawer faults were found on the way by ``signoff extract`` of the first result, and each drawer now refuses the case with a LayoutError:

- A tail of 22 fingers of 2.5 um shorted TAIL to the pull-up's ENB inside the OTA cell. The OTA cell refuses more than 8 tail fingers, which is the most that the range cells were signed off with.
- CFF's met4 crossings over a divider that stands on the IBIAS wire shorted VSENSE to VFB when the decap ended below the divider's wires (CFF of 1 and 3 units beside a 3:6 divider of 5.73 x 27.4 um units and no C_VRM). The top cell refuses a block with CFF whose decap ends below those wires plus a spacing. With 2 and 5 units the decap reached above them and LVS passed.

tests/test_layout_ota.py and tests/test_layout_top.py hold both refusals, with the case of tests/cases/tall_divider_cff.toml.

Evaluation
----------

A candidate's schematic views are written into its own run folder, and each bench run is taken from the budget before it starts. The runs are the bench decks of benches/ through ``laddroopsizer.benches.deck`` and the project's ngspice harness, one thread each, and the loop bench's margin is read with ``laddroopsizer.loop.report``, the function behind the bench's post. Each run sits at the corner and supply where its rows bound on the starting design's sign-off and the schematic study of the known point:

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

The U3 run at ss_cold and B4 at 3.6 V were added after the point of an earlier search (commit 55a814d) met every row at these corners but missed U3 at ss_cold and 2.4 V (2.402 V) when ``signoff sim --schematic`` ran it at every corner, and read B4 0.03 mV higher at 3.6 V than at 2.4 V.

A run that fails, prints no figure, or prints a VOUT at its operating point outside 1.746 to 1.854 V (the bench's own vout_op row) voids the candidate, and a voided candidate meets no row. The B1 mismatch rows are screened without a run. Each res_xhigh_po unit has a relative sigma of 0.0464/sqrt(w l), so RF1:RF2 of n:2n units gives VOUT a sigma of (VOUT - VREF) x 0.0464/sqrt(w l) x sqrt(1/n + 1/2n), and the rows read 1.8 V less and plus three of it against the window. The final point is judged by 40 samples of the regulation bench.

The runs of a candidate stop as soon as it cannot become the result. That is when it misses a row that the starting design meets, or when the rows that it can still meet, at its area, cannot beat the best candidate so far. A row is missed as soon as one of its figures misses, since its verdict is the worst of them. The rows not run count as missed. The starting design is run first, in full, and the rows that it meets by their own limits are kept: the result must meet every one of them, and the starting design stands as the result until a candidate does.

The search keeps room inside five limits, ``GUARDS`` in targets.py, because the margins that the schematic leaves are used up by the extraction. On that earlier point the extracted netlist (``signoff extract`` and ``signoff sim`` as below) moved B4 by +1.9 mV (199.32 to 201.25 mV at ss_hot, 3.6 V), B5 by -0.53 dB, P0 by -2.6 deg, U2 by +3 mV and U3 by +6 mV, and the room is these shifts rounded up: 3 mV on B4, 1 dB on B5, 5 deg on P0 and 20 mV on U2 and U3. The room only tightens a limit, and ``--without-room`` leaves it out. The rows that the starting design meets are judged by the rows' own limits, and the tables below give the margin to the row's own limit.

Candidates are ranked by the rows of the target set that they meet, then by area. The target set is ``TARGET_SET`` in src/laddroopsizer/optimise/targets.py, one list, with every binding row and our own R2 and U3. R1 and R2 stay in it although doc/optimiser_bounds.rst shows R2 out of reach within these ranges, so no candidate meets the whole set, and the rows met decide among the rest.

Model screen
------------

``laddroopsizer.optimise.screen.model_figures`` is the one call from the search into the model. It runs one ngspice deck per candidate at ss_hot and 2.4 V, with four operating points in the same run (5 mA, 0.5 mA, 50 uA and 0 A), and reads from them:

.. list-table::
   :header-rows: 1

   * - Row
     - Screened figure
   * - B5_psrr_10k
     - -20 log \|H_VDD\|/2 at 10 kHz from the model's m1 to m9 at 5 mA
   * - P0_pm_no_load, B3_phase_margin
     - margin of the two-pole loop m2/(s (s + m1)), whose closed loop has the model's denominator, at 0 A and at 50 uA
   * - B4_droop
     - dVsg/k from 0.5 to 5 mA, as laddroopsizer.model.droop estimates it
   * - R1_release_peak, R2_return_droop
     - VOUT at 0 A plus dVsg/k from 0 A to 5 mA, and that dVsg/k
   * - B2_iq
     - the VIN current at 0 A
   * - B1_vout_min, B1_vout_max
     - VOUT at 0 A and 5 mA

U1, U2 and U3 have no screened figure and count as met on the screen. These op runs are counted apart from the bench runs and are not taken from the budget.

The model does not hold CFF yet and refuses a block with one. Candidates with CFF are screened without it, their progress lines say ``screened without CFF``, and CFF stays a knob that the bench runs judge. ``SCREEN_CFF`` in screen.py passes CFF to the model once it takes it. A block without C_VRM is screened with 1 fF in its place, since the model needs a positive C_VRM.

The screen's figures are moved by the measured miss. After each bench run the search records bench against model for every row that both gave, and each screened figure is corrected by the median so far: as a ratio for B2, B4 and R2, which scale with the corner (the divider's current with the res corner, the droop with the gate swing), and as a difference for the others. An additive offset for B2 was tried first. The first large divider (about 770 uA) then moved every candidate's B2 by its own hundreds of uA, every candidate missed B2 on the screen, and the search spent 170 runs on dividers that lose B2.

Search
------

The search is scipy.optimize.differential_evolution on the screen inside and bench runs outside:

- The starting design is run in full, and the rows that it meets are kept.
- Each round runs differential evolution on the screened cost for 4 generations of 20 members, seeded with the round number plus the seed. The first population holds the starting design, the known point, the known point without CFF, the best candidate so far and the screen's best points so far, up to half of it, and a Latin hypercube over the bounds for the rest.
- The two points of lowest screened cost that were not run yet are run on the benches, and the offsets are updated from them.
- Rounds go on until the budget is spent, or four rounds in a row find nothing new to run.

The cost is a number that keeps the ranking. Each kept row that a point misses adds more than any count of other misses, each missed row adds 10^6, each miss adds 2 x 10^4 per unit of its relative distance from the limit, and the area in um2 is added last. A candidate that loses a kept row therefore never ranks above one that keeps them, and nothing is traded below a limit.

The peer is the same search without the screen: differential_evolution with the same bounds, integrality, target set, seed, budget and early stops, whose cost is that of the bench figures. Its first population is the three starts and a Latin hypercube, as above, and it runs until the budget is spent. Every candidate prints a progress line with the runs used, its area, its rows met and worst row, and the best so far. The command writes the best candidate as a design point file whose first line names the command, and the runs' history as history.csv in the run folder.

tests/test_optimise.py holds the search's own logic with stand-in bench runs: integer knobs, a refused candidate without a run, the budget counted exactly and stopping both searches, a row just past its limit, voided and missing figures, a lost kept row, the room moving a limit inwards only and the starting design's rows kept by their own limits, the mismatch screen just past 54 mV, the tail's fingers, the offsets, the cost's ranking in both orders, the area against the GDS written by the drawers (within 2%), and the command itself with a budget of 3 runs.

Runs
----

Each search below used 300 bench runs with seed 1, in /work/scratch run folders on the shared 8-core machine, with the optimiser and its peer running side by side. The op runs of the screen are counted apart and not taken from the budget. A candidate is complete when every job ran, and stopped when its runs ended early as described above.

.. list-table::
   :header-rows: 1

   * - Search
     - Commit
     - Command
     - Op runs (points screened)
     - Candidates run
     - Best
   * - screened, with room
     - 1ae9f4c
     - ``python3 -m laddroopsizer optimise --budget 300 --seed 1``
     - 1183 (1270)
     - 29: 27 complete, 2 stopped
     - 10 of 14 rows at 35470 um2
   * - peer, with room
     - 1ae9f4c
     - the same with ``--peer``
     - none
     - 79: 8 complete, 68 stopped, 3 undrawable
     - 9 of 14 rows at 113587 um2
   * - screened, without room
     - 24e2669
     - ``python3 -m laddroopsizer optimise --budget 300 --seed 1 --without-room``
     - 1193 (1269)
     - 29: 26 complete, 3 stopped
     - 12 of 14 rows at 34055 um2
   * - peer, without room
     - 24e2669
     - the same with ``--peer``
     - none
     - 81: 3 complete, 75 stopped, 1 undrawable, 2 voided
     - 12 of 14 rows at 78400 um2 (the known point without CFF, a start)

Commit 24e2669 only adds the ``--without-room`` option to 1ae9f4c. No candidate of any search met R1 or R2, so none met the whole target set. Of the candidates that ran the droop bench at 3.6 V, the release peak was 2.132 V at best (the known point) and the return droop 374 mV at best (the starting design), against 1.95 V and 200 mV.

With room inside the limits, no candidate of either search met B5 and B4 together, and the screened search's best misses B5 (30.3 dB) and U3 (2.004 V). Without the room the screened search found 12 rows at 34055 um2 after 276 runs. designs/optimised.toml is that point. It was written by ``python3 -m laddroopsizer optimise --budget 300 --seed 1 --without-room --write designs/optimised.toml`` at commit 24e2669, a second run of the same search, which took the same 29 candidates in the same order.

Four earlier sets of runs are not kept as results. At commit 1820a20 the search reached 12 rows at 33982 um2, but that point failed LVS (the two drawer faults above). At commits 55b0474 and bb3675e the screen's additive B2 offset, and then a cost that let a lost B2 rank first, sent the search into dividers of hundreds of uA, and those runs were stopped. At commit 55a814d the search reached 12 rows at 30025 um2, a point that missed U3 at ss_cold and B4 on the extracted netlist, which led to the U3 run at ss_cold and to the room.

Peer comparison
---------------

From the two searches without room at commit 24e2669, screened over peer:

.. list-table::
   :header-rows: 1

   * - Figure
     - Screened
     - Peer
     - Ratio
   * - area reached
     - 34055 um2
     - 78400 um2
     - 0.43
   * - bench runs to the first point meeting the whole target set
     - none in 300
     - none in 300
     - none
   * - bench runs to the first point meeting its 12 rows met, any point
     - 276
     - 22
     - 12.5
   * - bench runs to the first point meeting those 12 rows, of the search's own
     - 276
     - none in 300
     - below 0.92
   * - most rows met by a point of the search's own
     - 12
     - 7 (stopped after 8 rows were judged)
     -

The peer's 12 rows came from its first population, which holds the known point without CFF, so its 22 runs measure the hint and not the search. Its own points met at most 7 rows, because most of them lost B4 or P0 of the starting design within two or three runs and were stopped there. The screened search ranks the starts like any other point, and the screen never put the known points among the two that each round runs. With room, the areas were 35470 um2 (10 rows) against 113587 um2 (9 rows), a ratio of 0.31, and neither reached 11 rows.

Final sizes
-----------

.. list-table::
   :header-rows: 1

   * - Part
     - designs/optimised.toml
     - Starting design
   * - pass device
     - 6 x 1000/0.5 um, 20 fingers
     - 4 x 1000/0.5 um, 20 fingers
   * - input pair
     - 95/2 um, 10 fingers
     - 20/2 um, 2 fingers
   * - mirror
     - 59.5/2 um, 7 fingers
     - 5/2 um
   * - tail (current)
     - 62.475/2 um, 7 fingers (25 uA)
     - 5/2 um (2 uA)
   * - divider
     - 3 + 6 units of 2.85 x 16 um (17.5 uA at ss_hot)
     - 2 + 4 units of 0.35 x 1.3 um
   * - CC, C_VRM, CFF
     - 14, 2 and 1 units of 30 x 30 um
     - 16, 82 and no units
   * - top cell
     - 315.8 x 107.8 um, 34055 um2
     - 129223 um2 (channel floorplan)

The screen puts this point's loop crossing at 667 kHz at ss_hot, 2.4 V and 5 mA, and its divider's three-sigma mismatch at 8.7 mV.

Rows and margins
----------------

The search judged the point at the binding corners above. To check those corners, a copy of the worktree at commit 24e2669 with this point as designs/optimised.toml was built with ``make views DESIGN=designs/optimised.toml`` and run with signoff as it is:

- ``signoff run signoff/ldo18.toml --only drc,lvs,lef`` passed drc, lvs and lef for all five cells and reported ldo18.area_um2 = 34055.
- ``signoff sim signoff/ldo18.toml regulation quiescent loop psrr droop startup --schematic --samples 0 -j 2`` ran every row on the schematic at all four corners and both supplies.
- ``signoff sim signoff/ldo18.toml regulation --schematic --samples 40 -j 2`` ran the B1 mismatch rows.
- ``signoff extract signoff/ldo18.toml ldo18`` and then the same sim without ``--schematic`` ran every row on the extracted netlist, without the mismatch samples.

This is not the sign-off. Neither ``signoff run`` of spec, pex, rebuilt and faults nor the extracted mismatch samples were run, and the block's default is still the starting design.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Search, binding corners
     - Schematic, every corner (worst at)
     - Margin
     - Extracted, every corner (worst at)
   * - B1_vout_min
     - 1.746 V at least
     - 1.8003 V
     - 1.8003 V (ss_cold, 2.4 V)
     - 54.3 mV
     - 1.8003 V
   * - B1_vout_max
     - 1.854 V at most
     - 1.8043 V
     - 1.8043 V (ff_hot, 3.6 V)
     - 49.7 mV
     - 1.8043 V
   * - B1_mc_vout_min, 40 samples
     - 1.746 V at least
     - 1.7913 V (three sigma)
     - 1.7929 V (tt, 2.4 V, sample 5)
     - 46.9 mV
     - not run
   * - B1_mc_vout_max, 40 samples
     - 1.854 V at most
     - 1.8087 V (three sigma)
     - 1.8072 V (tt, 2.4 V, sample 6)
     - 46.8 mV
     - not run
   * - B2_iq
     - 50 uA at most
     - 46.28 uA
     - 46.28 uA (ff_hot, 3.6 V)
     - 3.72 uA
     - 46.47 uA
   * - B3_phase_margin
     - 45 deg at least
     - 85.61 deg
     - 83.94 deg (ff_hot, 50 uA, 2.4 V)
     - 38.9 deg
     - 83.21 deg
   * - P0_pm_no_load
     - 30 deg at least
     - 58.39 deg
     - 58.39 deg (ss_cold, 2.4 V)
     - 28.4 deg
     - 56.77 deg
   * - B4_droop
     - 200 mV at most
     - 199.85 mV
     - 199.85 mV (ss_hot, 3.6 V)
     - 0.15 mV
     - 201.81 mV, missed
   * - R1_release_peak
     - 1.95 V at most
     - 2.312 V, missed
     - 2.403 V (ss_cold, 2.4 V), missed
     - -453 mV
     - 2.355 V, missed
   * - B5_psrr_10k
     - 35 dB at least
     - 36.49 dB
     - 36.49 dB (ss_hot, 2.4 V)
     - 1.49 dB
     - 35.94 dB
   * - U1_startup
     - 50 us at most
     - 0 us
     - 0 us
     - 50 us
     - 0 us
   * - U2_startup_peak
     - 1.95 V at most
     - 1.8732 V
     - 1.8732 V (ff_hot, 2.4 V)
     - 76.8 mV
     - 1.8761 V
   * - R2_return_droop
     - 200 mV at most
     - 448.5 mV, missed
     - 1006 mV (ss_cold, 2 us, 2.4 V), missed
     - -806 mV
     - 1156 mV, missed
   * - U3_startup_no_load_peak
     - 1.95 V at most
     - 1.9400 V
     - 1.9400 V (ff_hot, 2.4 V)
     - 10.0 mV
     - 1.9450 V

On the schematic the point meets every row of the target set at every corner and supply but R1 and R2, and it keeps every row that the starting design meets. The binding corners of the search agree with the runs at every corner for all rows but R1 and R2, whose worst corner is ss_cold at 2.4 V (the search reads them at ss_hot, 3.6 V) and which miss at every corner. The 40 mismatch samples lie within 1.7929 to 1.8072 V, a spread of about 7 mV against the 2.9 mV sigma of the divider alone, so the input pair's offset adds to it.

B4 meets its limit by 0.15 mV on the schematic and misses it by 1.81 mV on the extracted netlist (at ss_hot, 3.6 V and at three more of the eight corners and supplies), so this point does not pass the sign-off as it stands. The room of the default search was meant for exactly this, and with it the search found no point that meets B5 and B4 together within 300 runs. U3 keeps 5 mV on the extracted netlist and B5 0.94 dB. The startup_late_bias and startup_no_bias rows of our own are met on both netlists (1.8043 V and 0.79 V at most).
