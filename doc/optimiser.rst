Optimiser
=========

The default design is designs/optimised.toml, the result of the optimiser's search with room (``python3 -m laddroopsizer optimise --budget 300 --seed 1 --start designs/optimised_without_room.toml --start designs/neighbour.toml --start designs/neighbour_2.toml``, commit 0375550): pass 5 x 1000/0.5 um in 20 fingers, pair 120/2 um in 12 fingers, mirror 59.5/2 um in 7, a 26 uA tail, a divider of 3 + 6 res_xhigh_po units of 2.85 x 16 um, CC 16 units, C_VRM 24 units and a 2-unit CFF across RF1. On its extracted block ``signoff run signoff/ldo18.toml`` at commit 60477ae meets every row of the specification but R1, R2 and N1, in 62,020 um2 against the starting design's 129,223 um2 and the known point's 85,002 um2. B4 is met by 2.59 mV as extracted and by 1.68 mV with Magic's double count of the MIM overlap taken out. The thinnest margins are 0.52 dB on B5, 2.5 uA on B2, 4.7 deg on P0 and 6.2 mV on U3.

That point was not found by the search on its own. The search without room found designs/optimised_without_room.toml (34,055 um2), which meets every row but R1 and R2 on the schematic and misses B4 by 1.81 mV on its extracted netlist. With the room, the searches from the usual starts (seeds 1 and 2, and with the screen's CFF) met at most 10 of the 14 rows, each missing B5 and U3 (`Attempts with room`_). Two rounds of hand probes around the first result found designs/neighbour.toml and then designs/neighbour_2.toml, which meet every row but R1 and R2 inside the room. Given as starts, they were run first, and neither the screened search nor its peer found a point of its own that meets as many rows within 300 runs, so the search's result is the smaller of the two. The sections below give the search, its runs, the attempts and the written bounds that set its target set.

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

The search keeps room inside five limits, ``GUARDS`` in targets.py, because the margins that the schematic leaves are used up by the extraction. The room is the larger of two measured shifts from a result's schematic to its extracted netlist (``signoff extract`` and ``signoff sim`` as in the tables below), rounded up to a whole mV, dB or degree, and to 10 mV for U2 and U3:

.. list-table::
   :header-rows: 1

   * - Row
     - Shift, point of commit 55a814d
     - Shift, designs/optimised_without_room.toml
     - Room
   * - B4_droop
     - +1.9 mV (199.32 to 201.25 mV at ss_hot, 3.6 V)
     - +1.96 mV (199.85 to 201.81 mV), and +1.18 mV more at the known point when the MIM overlap that Magic counts twice is taken out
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

Before commit 322d660 the room was 3 mV on B4, 1 dB on B5, 5 deg on P0 and 20 mV on U2 and U3, from the first point alone and without the over-count. The room only tightens a limit, and ``--without-room`` leaves it out. The rows that the starting design meets are judged by the rows' own limits, and the tables below give the margin to the row's own limit.

Candidates are ranked by the rows of the target set that they meet, then by area. The target set is ``TARGET_SET`` in src/laddroopsizer/optimise/targets.py, one list, with every binding row and our own R2 and U3. R1 and R2 stay in it although the bounds below show R2 out of reach within these ranges, so no candidate meets the whole set, and the rows met decide among the rest.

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

The search was written while the model refused a block with CFF, so candidates with CFF were screened without it, their progress lines say ``screened without CFF``, and CFF stayed a knob that the bench runs judge. The model now holds CFF (doc/model.rst), but ``SCREEN_CFF`` in screen.py is still off, and every kept run below screened without it. A block without C_VRM is screened with 1 fF in its place, since the model needs a positive C_VRM.

The screen's figures are moved by the measured miss. After each bench run the search records bench against model for every row that both gave, and each screened figure is corrected by the median so far: as a ratio for B2, B4 and R2, which scale with the corner (the divider's current with the res corner, the droop with the gate swing), and as a difference for the others. An additive offset for B2 was tried first. The first large divider (about 770 uA) then moved every candidate's B2 by its own hundreds of uA, every candidate missed B2 on the screen, and the search spent 170 runs on dividers that lose B2.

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

Runs
----

Each search below used 300 bench runs, in /work/scratch run folders on the shared 8-core machine, with several searches running side by side. The seed is 1 unless the command names another. The op runs of the screen are counted apart and not taken from the budget. A candidate is complete when every job ran, and stopped when its runs ended early as described above.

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
   * - screened, without room
     - 322d660
     - ``python3 -m laddroopsizer optimise --budget 300 --seed 1 --without-room --population 20 --generations 4 --write designs/optimised_without_room.toml``
     - 1193 (1269)
     - 29: 26 complete, 3 stopped
     - 12 of 14 rows at 34055 um2, after 276 runs
   * - screened, with room (attempt 1)
     - 322d660
     - ``python3 -m laddroopsizer optimise --budget 300 --seed 1``
     - 1159 (1269)
     - 29: 26 complete, 3 stopped
     - 10 of 14 rows at 39137 um2
   * - screened, with room (attempt 2)
     - 322d660
     - the same with ``--seed 2``
     - 1207 (1270)
     - 28: 25 complete, 1 stopped, 2 voided
     - 10 of 14 rows at 41995 um2
   * - screened, with room, given starts
     - 322d660
     - ``python3 -m laddroopsizer optimise --budget 300 --seed 1 --start designs/optimised_without_room.toml --start designs/neighbour.toml --write designs/optimised.toml``
     - 1397 (1540)
     - 37: 21 complete, 16 stopped
     - 12 of 14 rows at 66083 um2 (designs/neighbour.toml, a given start)
   * - peer, with room, given starts
     - 322d660
     - the same with ``--peer``
     - none
     - 89: 2 complete, 82 stopped, 3 undrawable, 2 voided
     - 12 of 14 rows at 66083 um2 (designs/neighbour.toml, a given start)
   * - screened, with room, three given starts
     - 0375550
     - ``python3 -m laddroopsizer optimise --budget 300 --seed 1 --start designs/optimised_without_room.toml --start designs/neighbour.toml --start designs/neighbour_2.toml --write designs/optimised.toml``
     - 1466 (1540)
     - 37: 21 complete, 16 stopped
     - 12 of 14 rows at 62020 um2 (designs/neighbour_2.toml, a given start)
   * - peer, with room, three given starts
     - 0375550
     - the same with ``--peer``
     - none
     - 101: 3 complete, 89 stopped, 9 undrawable
     - 12 of 14 rows at 62020 um2 (designs/neighbour_2.toml, a given start)

Commit 24e2669 only adds the ``--without-room`` option to 1ae9f4c. No candidate of any search met R1 or R2, so none met the whole target set. Of the candidates that ran the droop bench at 3.6 V, the release peak was 2.132 V at best (the known point) and the return droop 374 mV at best (the starting design), against 1.95 V and 200 mV.

With room inside the limits, no candidate of either search met B5 and B4 together, and the screened search's best misses B5 (30.3 dB) and U3 (2.004 V). Without the room the screened search found 12 rows at 34055 um2 after 276 runs. designs/optimised_without_room.toml is that point. It was first written as designs/optimised.toml at commit 24e2669 by a second run of the same search, which took the same 29 candidates in the same order, and it was written again under its present name at commit 322d660 by the command in the table, with the same candidates in the same order and the same file. Commit 322d660 adds ``--start``, the room of two results and a tail read back from its drawn width, none of which changes a search without room or given starts.

Four earlier sets of runs are not kept as results. At commit 1820a20 the search reached 12 rows at 33982 um2, but that point failed LVS (the two drawer faults above). At commits 55b0474 and bb3675e the screen's additive B2 offset, and then a cost that let a lost B2 rank first, sent the search into dividers of hundreds of uA, and those runs were stopped. At commit 55a814d the search reached 12 rows at 30025 um2, a point that missed U3 at ss_cold and B4 on the extracted netlist, which led to the U3 run at ss_cold and to the room.

Attempts with room
------------------

The first result misses B4 on its extracted netlist, so the search was run with the room of two results (B4 4 mV, B5 1 dB, P0 3 deg, U2 and U3 10 mV). Attempts 1 to 4 are runs of the table above at commit 322d660.

**Attempts 1 and 2: the search alone, seeds 1 and 2.** Both met 10 of the 14 rows and missed B5 and U3 besides R1 and R2. Their best candidates, with each row's figure at the search's corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Attempt 1 (seed 1), 39137 um2
     - Attempt 2 (seed 2), 41995 um2
   * - knobs
     - pass 6 x 16 fingers, tail 14, pair 18 x 6, mirror 9 x 5, divider 2:4 of 1.41/17.1 um, CC 19, C_VRM 4, CFF 1
     - pass 5 x 17 fingers, tail 17, pair 20 x 10, mirror 10 x 3, divider 1:2 of 0.69/8.8 um, CC 20, C_VRM 7, CFF 1
   * - B1_vout_min, B1_vout_max
     - 1.8 and 1.804 V, met
     - 1.8 and 1.804 V, met
   * - B1_mc_vout_min, B1_mc_vout_max (three sigma)
     - 1.785 and 1.815 V, met
     - 1.758 and 1.842 V, met
   * - B2_iq
     - 29.1 uA, met
     - 43.57 uA, met
   * - B3_phase_margin
     - 87.36 deg, met
     - 83.67 deg, met
   * - P0_pm_no_load
     - 61.88 deg, met
     - 66.66 deg, met
   * - B4_droop
     - 194.9 mV, met
     - 194.8 mV, met
   * - R1_release_peak
     - 2.286 V, missed
     - 2.215 V, missed
   * - B5_psrr_10k
     - 29.72 dB, missed
     - 31.18 dB, missed
   * - U1_startup
     - 0 us, met
     - 0 us, met
   * - U2_startup_peak
     - 1.909 V, met
     - 1.892 V, met
   * - R2_return_droop
     - 457.2 mV, missed
     - 416.5 mV, missed
   * - U3_startup_no_load_peak
     - 2.154 V (ss_cold), missed
     - 1.980 V (ff_hot, 3.6 V), missed

Over all their own complete candidates (25 and 24), the best B5 was 32.10 and 32.35 dB and the best U3 1.969 and 1.970 V, so neither search came near B5 inside the room. Every complete candidate of theirs but the starting design met B4 inside its room (25 of 25 and 24 of 24), with 17 to 36 units of CC and tails of 4 to 27 uA, and none of them reached B5's 36 dB. Two runs of the same searches before commit 322d660, with 5 deg of room on P0, met 10 rows as well (38724 and 34817 um2, missing B5 and U3) and are not kept.

**Attempt 3: probes by hand around the first result.** ``studies/optimiser/neighbour.py`` judges one point as the search judges a candidate, at the eleven binding corners, and prints each row's margin to the room and to its own limit. studies/optimiser/probes.txt holds the probes around designs/optimised_without_room.toml, and each was run at commit 322d660 with ``PYTHONPATH=src python3 studies/optimiser/neighbour.py designs/optimised_without_room.toml LINE``. Figures are the worst at those corners; the last column leaves out R1 and R2, which every probe misses:

.. list-table::
   :header-rows: 1

   * - Probe
     - Knobs changed
     - Area (um2)
     - B2 (uA)
     - P0 (deg)
     - B4 (mV)
     - B5 (dB)
     - U3 (V)
     - Rows missed inside the room
   * - base
     - none
     - 34055
     - 46.28
     - 58.39
     - 199.9
     - 36.49
     - 1.9400
     - B4, U3
   * - cc15
     - cc 15
     - 37456
     - 46.28
     - 58.94
     - 198.0
     - 35.92
     - 1.9450
     - B4, B5, U3
   * - cc16
     - cc 16
     - 37450
     - 46.28
     - 59.40
     - 196.4
     - 35.39
     - 2.2760
     - B4, B5, U3
   * - decap4
     - decap 4
     - 37450
     - 46.28
     - 54.85
     - 199.7
     - 36.49
     - 1.9400
     - B4
   * - decap10
     - decap 10
     - 44238
     - 46.28
     - 46.59
     - 199.5
     - 36.49
     - 1.9400
     - B4
   * - pass5
     - pass_mult 5
     - 33729
     - 46.28
     - 58.55
     - 199.8
     - 36.56
     - 1.9350
     - B4
   * - pass7
     - pass_mult 7
     - 35867
     - 46.28
     - 58.28
     - 200.7
     - 36.43
     - 1.9440
     - B4, U3
   * - cff3
     - cff 3
     - 37450
     - 46.28
     - 50.78
     - 199.7
     - 36.50
     - 1.9380
     - B4
   * - tail28
     - tail_ratio 28
     - 34392
     - 49.16
     - 54.47
     - 199.7
     - 37.31
     - 2.3090
     - B4, U3
   * - pair12
     - cc 16 pair_finger 12 pair_half_nf 6 decap 4
     - 39306
     - 46.32
     - 52.08
     - 196.5
     - 35.91
     - 2.1970
     - B4, B5, U3
   * - cc16_decap12
     - cc 16 decap 12
     - 47633
     - 46.28
     - 46.42
     - 195.9
     - 35.39
     - 1.9490
     - B5, U3
   * - cc16_pass5_decap12
     - cc 16 pass_mult 5 decap 12
     - 47307
     - 46.28
     - 46.34
     - 196.4
     - 35.45
     - 1.9440
     - B4, B5, U3
   * - cc16_tail27_decap20
     - cc 16 tail_ratio 27 decap 20
     - 58189
     - 48.20
     - 37.55
     - 195.3
     - 35.94
     - 1.9940
     - B5, U3
   * - cc16_tail27_decap28
     - cc 16 tail_ratio 27 decap 28
     - 65027
     - 48.20
     - 33.40
     - 194.7
     - 35.94
     - 1.9470
     - B5, U3
   * - cc16_tail27_pass5_decap24
     - cc 16 tail_ratio 27 pass_mult 5 decap 24
     - 61282
     - 48.20
     - 35.10
     - 195.4
     - 36.00
     - 1.9650
     - U3
   * - cc16_tail27_pass5_decap28
     - cc 16 tail_ratio 27 pass_mult 5 decap 28
     - 64699
     - 48.20
     - 33.21
     - 195.1
     - 36.00
     - 1.9430
     - U3
   * - neighbour
     - cc 16 tail_ratio 27 pass_mult 5 decap 28 cff 2
     - 66083
     - 48.20
     - 34.24
     - 194.9
     - 36.00
     - 1.9390
     - none
   * - neighbour_decap26
     - cc 16 tail_ratio 27 pass_mult 5 decap 26 cff 2
     - 61937
     - 48.20
     - 34.95
     - 195.1
     - 36.00
     - 1.9450
     - U3
   * - neighbour_cff3
     - cc 16 tail_ratio 27 pass_mult 5 decap 28 cff 3
     - 66083
     - 48.20
     - 31.92
     - 194.8
     - 36.00
     - 1.9380
     - P0
   * - neighbour_pair12
     - cc 16 tail_ratio 27 pass_mult 5 decap 28 cff 2 pair_half_nf 6
     - 67686
     - 48.22
     - 32.44
     - 194.9
     - 36.27
     - 1.9480
     - P0, U3

What the probes show:

- B4 is set within the 5 ns edge of the load step. The minimum of VOUT comes 0.56 ns after the edge ends (1.005563 us in the base probe's droop run at ss_hot and 3.6 V), so the droop is dVsg/k with k the share of the gate's capacitance that CC holds. C_VRM counts little (2 to 10 units: 0.35 mV), the pass width trades dVsg against the gate's capacitance (5 to 7 instances: 199.8 to 200.7 mV), and each unit of CC takes 1.7 to 1.9 mV off.
- Each unit of CC costs about 0.55 dB of B5, since the loop gain at 10 kHz is gm1 beta/(2 pi 10 kHz CC). The tail buys it back (25 to 28 uA: +0.8 dB) until B2 runs out.
- A faster OTA or a larger CC breaks U3 at ss_cold. During the ramp the OTA holds GATE low until VOUT passes 1.8 V, then slews GATE up at the tail's current. The tail28 probe's start-up deck at ss_cold, run again by hand with its waveforms saved (not committed), shows VOUT following VIN to 1.897 V at 37.95 us. As the pass device turned off, GATE's rise through CC lifted VOUT above VIN, and the bench read 2.309 V at 38.65 us while VIN was 1.93 V. With no load only the divider discharges VOUT, and VFB rising with it keeps the OTA driving GATE up. C_VRM divides that kick, and with 28 units the neighbour point below meets U3 (1.939 V).
- C_VRM lowers the output pole at no load and costs P0 (2, 4 and 10 units: 58.4, 54.9 and 46.6 deg), and so does more CFF (1 to 3 units: 58.4 to 50.8 deg).

The point named neighbour meets every row but R1 and R2 inside the room, at 66083 um2. ``PYTHONPATH=src python3 studies/optimiser/neighbour.py designs/optimised_without_room.toml neighbour cc_units=16 tail_ratio=27 pass_mult=5 decap_units=28 cff_units=2 --write designs/neighbour.toml`` wrote it at commit 322d660.

**Attempt 4: the search from that point.** ``--start`` runs a given design point file after the starting design, and puts it in the first population of every round. From designs/optimised_without_room.toml and designs/neighbour.toml the screened search ran 34 candidates of its own after the two starts. Its own best met 10 rows (42836 um2, missing B5 with 31.06 dB and U3 with 1.995 V), and none of its own candidates met 11, so its result was designs/neighbour.toml, which was the default design from commit d460879 until commit 60477ae. The first result, as a start, missed B4 inside its room at 2.4 V (198.6 mV) and was stopped after 2 runs.

**Attempt 5: the screen with CFF.** ``SCREEN_CFF`` in screen.py was set on by hand in a copy of commit d460879, not committed, and the search with room was run there with seed 1, from the usual starts and from the two given starts. From the usual starts it met 10 rows at best (40135 um2, missing B5 with 28.61 dB and U3 with 2.019 V besides R1 and R2), in 34 candidates and 1313 op runs. Over its 24 complete candidates the best B5 was 30.19 dB and the best U3 2.01 V, so the screen with CFF led no nearer to B5 and U3 together. From the given starts, 42 candidates of its own met 10 rows at best (47711 um2), and the result was designs/neighbour.toml again. ``SCREEN_CFF`` stays off.

**Attempt 6: a second round of probes, and the search from it.** studies/optimiser/probes_2.txt holds probes around designs/neighbour.toml, run at commit 0375550 with ``PYTHONPATH=src python3 studies/optimiser/neighbour.py designs/neighbour.toml LINE``:

.. list-table::
   :header-rows: 1

   * - Probe
     - Knobs changed
     - Area (um2)
     - B2 (uA)
     - P0 (deg)
     - B4 (mV)
     - B5 (dB)
     - U3 (V)
     - Rows missed inside the room
   * - decap24_pair12
     - decap 24 pair half nf 6
     - 62603
     - 48.22
     - 33.83
     - 195.3
     - 36.27
     - 1.9710
     - U3
   * - decap24_passnf18
     - decap 24 pass_nf 18
     - 61282
     - 48.20
     - 35.60
     - 196.1
     - 36.03
     - 1.9550
     - B4, U3
   * - decap22_pass6x16
     - decap 22 pass_nf 16 pass_mult 6
     - 57790
     - 48.20
     - 36.51
     - 195.7
     - 36.01
     - 1.9720
     - U3
   * - decap24_pass4
     - decap 24 pass_mult 4
     - 61282
     - 48.19
     - 35.47
     - 198.0
     - 36.05
     - 1.9510
     - B4, U3
   * - decap24_mirror8
     - decap 24 mirror_nf 8
     - 61282
     - 48.20
     - 35.71
     - 195.3
     - 36.00
     - 1.9560
     - U3
   * - decap24_cff1
     - decap 24 cff 1
     - 61282
     - 48.20
     - 35.10
     - 195.4
     - 36.00
     - 1.9650
     - U3
   * - decap26_passnf18
     - decap 26 pass_nf 18
     - 61937
     - 48.20
     - 34.82
     - 196.0
     - 36.03
     - 1.9420
     - B4, U3
   * - decap22_passnf18_pair12
     - decap 22 pass_nf 18 pair half nf 6
     - 59393
     - 48.22
     - 34.49
     - 196.3
     - 36.30
     - 1.9850
     - B4, U3
   * - decap20_passnf16
     - decap 20 pass_nf 16
     - 57790
     - 48.19
     - 37.22
     - 198.4
     - 36.05
     - 1.9870
     - B4, U3
   * - decap24_tail26_pair12
     - decap 24 tail 26 pair half nf 6
     - 61769
     - 47.30
     - 35.23
     - 195.4
     - 35.99
     - 1.9390
     - B5
   * - decap24_tail26_pair14
     - decap 24 tail 26 pair half nf 7
     - 63073
     - 47.31
     - 33.82
     - 195.4
     - 36.18
     - 1.9430
     - U3
   * - decap22_tail26_pair14
     - decap 22 tail 26 pair half nf 7
     - 60996
     - 47.31
     - 34.62
     - 195.6
     - 36.18
     - 1.9570
     - U3
   * - decap20_tail26_pair14
     - decap 20 tail 26 pair half nf 7
     - 59701
     - 47.31
     - 35.51
     - 195.7
     - 36.18
     - 1.9740
     - U3
   * - decap24_tail26_pair16
     - decap 24 tail 26 pair half nf 8
     - 64376
     - 47.33
     - 32.70
     - 195.5
     - 36.32
     - 1.9500
     - P0, U3
   * - decap22_tail26_pair12x11
     - decap 22 tail 26 pair half nf 6 pair finger 11
     - 59393
     - 47.31
     - 34.68
     - 195.6
     - 36.17
     - 1.9560
     - U3
   * - neighbour_2
     - decap 24 tail 26 pair half nf 6 pair finger 10
     - 62020
     - 47.30
     - 34.74
     - 195.4
     - 36.06
     - 1.9380
     - none

Fewer units of C_VRM break U3 unless the tail comes down too, and a tail of 26 uA needs a wider pair to keep B5 inside its room. The probe neighbour_2 (C_VRM 24 units, a 26 uA tail and a pair of 12 fingers of 10 um) meets every row but R1 and R2 inside the room at 62020 um2, 6% less than neighbour, with more margin on B2, P0 and U3 and 0.5 mV less on B4. The same command with ``--write designs/neighbour_2.toml`` wrote it at commit 0375550.

From the three files as given starts the screened search ran 33 candidates of its own. They met 10 rows at most (the smallest at 34039 um2, first after 56 runs), so the search's result is designs/neighbour_2.toml, and ``python3 -m laddroopsizer optimise --budget 300 --seed 1 --start designs/optimised_without_room.toml --start designs/neighbour.toml --start designs/neighbour_2.toml --write designs/optimised.toml`` at commit 0375550 wrote it as designs/optimised.toml, the default design.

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

With room and the three given starts (commit 0375550), screened over peer:

.. list-table::
   :header-rows: 1

   * - Figure
     - Screened
     - Peer
     - Ratio
   * - area reached
     - 62020 um2
     - 62020 um2
     - 1.00
   * - bench runs to the first point meeting the whole target set
     - none in 300
     - none in 300
     - none
   * - bench runs to the first point meeting its 12 rows, any point
     - 24 (designs/neighbour.toml)
     - 24 (designs/neighbour.toml)
     - 1.00
   * - candidates of the search's own (complete)
     - 33 (18)
     - 97 (0)
     -
   * - most rows met by a complete candidate of the search's own
     - 10, first after 56 runs
     - none complete; 7 at most, stopped
     -

Both reached the same points after the same runs, because they are given starts, so these ratios measure the probes by hand and not the searches. Of their own candidates, the screened search completed 18 and reached 10 rows. The peer completed none of its 97: 88 lost a row of the starting design or could no longer beat the best within 0 to 7 runs or were cut short by the end of the budget, and 9 were refused by the drawers. The runs with two given starts at commit 322d660 compare the same way: 34 candidates of the screened search's own, 19 complete, 10 rows at most, against 86 of the peer's, none complete.

The first result, without room
------------------------------

The sizes of designs/optimised_without_room.toml, which was named designs/optimised.toml until commit 322d660:

.. list-table::
   :header-rows: 1

   * - Part
     - designs/optimised_without_room.toml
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

Its rows and margins
~~~~~~~~~~~~~~~~~~~~

The search judged the point at the binding corners above. To check those corners, a copy of the worktree at commit 24e2669 with this point as designs/optimised.toml (its name then) was built with ``make views DESIGN=designs/optimised.toml`` and run with signoff as it is:

- ``signoff run signoff/ldo18.toml --only drc,lvs,lef`` passed drc, lvs and lef for all five cells and reported ldo18.area_um2 = 34055.
- ``signoff sim signoff/ldo18.toml regulation quiescent loop psrr droop startup --schematic --samples 0 -j 2`` ran every row on the schematic at all four corners and both supplies.
- ``signoff sim signoff/ldo18.toml regulation --schematic --samples 40 -j 2`` ran the B1 mismatch rows.
- ``signoff extract signoff/ldo18.toml ldo18`` and then the same sim without ``--schematic`` ran every row on the extracted netlist, without the mismatch samples.

This is not the sign-off. Neither ``signoff run`` of spec, pex, rebuilt and faults nor the extracted mismatch samples were run, and the block's default was then the known point.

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

B4 meets its limit by 0.15 mV on the schematic and misses it by 1.81 mV on the extracted netlist (at ss_hot, 3.6 V and at three more of the eight corners and supplies), so this point does not pass the sign-off as it stands. The room was meant for exactly this. With the room of commit 1ae9f4c the search found no point that meets B5 and B4 together within 300 runs, and with the room of two results it met both only from a start found by hand (`Attempts with room`_). U3 keeps 5 mV on the extracted netlist and B5 0.94 dB. The startup_late_bias and startup_no_bias rows of our own are met on both netlists (1.8043 V and 0.79 V at most).

The result
----------

.. list-table::
   :header-rows: 1

   * - Part
     - designs/optimised.toml, the default
     - designs/optimised_without_room.toml
     - Known point
   * - pass device
     - 5 x 1000/0.5 um, 20 fingers
     - 6 x 1000/0.5 um, 20 fingers
     - 5 x 1000/0.5 um, 20 fingers
   * - input pair
     - 120/2 um, 12 fingers
     - 95/2 um, 10 fingers
     - 160/2 um, 8 fingers
   * - mirror
     - 59.5/2 um, 7 fingers
     - 59.5/2 um, 7 fingers
     - 40/2 um, 4 fingers
   * - tail (current)
     - 65/2 um, 8 fingers (26 uA)
     - 62.475/2 um, 7 fingers (25 uA)
     - 50/2 um, 5 fingers (20 uA)
   * - divider
     - 3 + 6 units of 2.85 x 16 um
     - 3 + 6 units of 2.85 x 16 um
     - 2 + 4 units of 1.41 x 9 um
   * - CC, C_VRM, CFF
     - 16, 24 and 2 units of 30 x 30 um
     - 14, 2 and 1 units
     - 13, 50 and 5 units
   * - top cell
     - 62020 um2
     - 34055 um2
     - 85002 um2

Against the first result, the result has one pass instance less, two more units of CC for B4, a wider pair and 1 uA more tail for B5, 22 more units of C_VRM for U3 at ss_cold and one more unit of CFF. These are the changes that the probes above single out.

The columns of the table below come from these runs:

- Search: the summary of the search with the three given starts at commit 0375550, at its eleven binding corners, with the divider's three-sigma screen for the mismatch rows.
- Schematic: ``signoff sim signoff/ldo18.toml regulation quiescent loop psrr droop startup --schematic --samples 0 -j 2``, and ``signoff sim signoff/ldo18.toml regulation --schematic --samples 40 -j 2`` for the mismatch rows, at commit 60477ae.
- Extracted: ``signoff run signoff/ldo18.toml`` at commit 60477ae, which ended SIGNOFF OPEN with drc, lvs, pex, lef, lock and rebuilt passed for all five cells, spec open only on R1, R2 and N1, and faults open only on the listed pass_w_halved_b1 and half_mim_removed_b4. The B4 figure with the overlap taken out is ``PYTHONPATH=src python3 -m laddroopsizer.extraction B4_droop ss_hot --vdd 3.6`` on the same extracted netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Search, binding corners
     - Schematic, every corner (worst at)
     - Extracted, every corner (worst at)
     - Margin, extracted
   * - B1_vout_min
     - 1.746 V at least
     - 1.8002 V
     - 1.8002 V (ss_cold, 2.4 V)
     - 1.8002 V (ss_cold, 2.4 V)
     - 54.2 mV
   * - B1_vout_max
     - 1.854 V at most
     - 1.8041 V
     - 1.8041 V (ff_hot, 3.6 V)
     - 1.8041 V (ff_hot, 3.6 V)
     - 49.9 mV
   * - B1_mc_vout_min, 40 samples
     - 1.746 V at least
     - 1.7913 V (three sigma)
     - 1.7921 V (tt, 2.4 V, sample 4)
     - 1.7942 V (tt, 2.4 V, sample 29)
     - 48.2 mV
   * - B1_mc_vout_max, 40 samples
     - 1.854 V at most
     - 1.8088 V (three sigma)
     - 1.8106 V (tt, 2.4 V, sample 10)
     - 1.8105 V (tt, 2.4 V, sample 23)
     - 43.5 mV
   * - B2_iq
     - 50 uA at most
     - 47.30 uA
     - 47.30 uA (ff_hot, 3.6 V)
     - 47.52 uA (ff_hot, 3.6 V)
     - 2.48 uA
   * - B3_phase_margin
     - 45 deg at least
     - 76.97 deg
     - 76.97 deg (ss_cold, 50 uA, 2.4 V)
     - 76.55 deg (ss_cold, 50 uA, 2.4 V)
     - 31.5 deg
   * - P0_pm_no_load
     - 30 deg at least
     - 34.74 deg
     - 34.74 deg (ss_cold, 2.4 V)
     - 34.69 deg (ss_cold, 2.4 V)
     - 4.7 deg
   * - B4_droop
     - 200 mV at most
     - 195.4 mV
     - 195.41 mV (ss_hot, 3.6 V)
     - 197.41 mV (ss_hot, 3.6 V), and 198.32 mV with the overlap taken out
     - 2.59 mV, and 1.68 mV
   * - R1_release_peak
     - 1.95 V at most
     - 2.201 V, missed
     - 2.201 V (ss_hot, 3.6 V), missed
     - 2.200 V (ss_hot, 3.6 V), missed
     - -250 mV
   * - B5_psrr_10k
     - 35 dB at least
     - 36.06 dB
     - 36.06 dB (ss_hot, 2.4 V)
     - 35.52 dB (ss_hot, 2.4 V)
     - 0.52 dB
   * - B6 area
     - 220000 um2 at most
     - 62020 um2
     - 
     - 62020 um2 (drawn)
     - 157980 um2
   * - U1_startup
     - 50 us at most
     - 0 us
     - 0 us
     - 0 us
     - 50 us
   * - U2_startup_peak
     - 1.95 V at most
     - 1.869 V
     - 1.8686 V (ff_hot, 2.4 V)
     - 1.8714 V (ff_hot, 2.4 V)
     - 78.6 mV
   * - R2_return_droop
     - 200 mV at most
     - 435.7 mV, missed
     - 1158 mV (ss_cold, 3 us, 2.4 V), missed
     - 1195 mV (ss_cold, 3 us, 2.4 V), missed
     - -995 mV
   * - U3_startup_no_load_peak
     - 1.95 V at most
     - 1.938 V
     - 1.9382 V (ff_hot, 2.4 V)
     - 1.9438 V (ss_cold, 2.4 V)
     - 6.2 mV

The search's corners agree with every corner for all rows. The worst corner differs only for U3, which peaks at the same value at both supplies at ff_hot and moves to ss_cold on the extracted netlist. At each row's worst corner the extraction moved B4 by +2.00 mV, B5 by -0.54 dB, P0 by -0.05 deg and U2 by +2.8 mV, each inside its room. U3 moved by +4.8 mV at ff_hot and 2.4 V but by +10.3 mV at ss_cold (1.9335 to 1.9438 V), a little more than its 10 mV room, so its worst corner moved to ss_cold, where 6.2 mV are left. The rows of our own are met on the extracted netlist: startup_late_bias_peak 1.8139 V, startup_late_bias_settle 4.75 us and startup_no_bias_peak 0.639 V at most, and every bench's vout_op inside the B1 window.

From commit d460879 until commit 60477ae the default was designs/neighbour.toml (66083 um2). Its ``signoff run`` at commit d460879 met the same rows, with B4 197.07 mV, B5 35.47 dB, P0 34.12 deg, B2 48.38 uA and U3 1.9462 V at worst on the extracted block.

Magic's double count of the MIM overlap raises CC and C_VRM on the extracted netlist by 4 to 5%, which flatters B4 and burdens U3. ``PYTHONPATH=src python3 -m laddroopsizer.extraction ROW CORNER --vdd VIN``, which reads a figure from a meas line since commit fe6f7d5, ran the three rows with the least margin both ways on the extracted netlist of commit 60477ae:

.. list-table::
   :header-rows: 1

   * - Row, corner, VIN
     - As extracted
     - Overlap taken out
   * - B4_droop, ss_hot, 2.4 V
     - 196.92 mV
     - 197.83 mV
   * - B4_droop, ss_hot, 3.6 V
     - 197.41 mV
     - 198.32 mV
   * - P0_pm_no_load, ss_cold, 2.4 V (iload 0)
     - 34.69 deg
     - 34.55 deg
   * - U3_startup_no_load_peak, ss_cold, 2.4 V (rload 1T)
     - 1.9438 V
     - 1.9106 V

Every one is met both ways. B4 is the row of our own ``own:extraction:B4_droop:ss_hot:*`` in pytest (tests/test_extraction_margins.py). The P0 and U3 runs were made by hand and are not held by a test. The overlap moves P0 by 0.14 deg against its 4.7 deg of margin, and taking it out lowers U3 by 33 mV.

Of the B4 faults, pass_w_halved_b4 is caught (B4 reads 213.9 mV at ss_hot and 2.4 V, and misses at four of the eight corners and supplies) and half_mim_removed_b4 is not: B4 moves from 197.41 to 198.39 mV at ss_hot and 3.6 V. B1's pass_w_halved_b1 moves VOUT at 2.4 V by 0.4 to 0.7 mV and is not caught either. Both stand in signoff/pending with their figures (doc/design_review.rst, findings 7, 8 and 17).

Rows out of reach
-----------------

The regulator recovers from a load step in two ways. CC carries a fraction k of every VOUT step onto GATE at once, and the OTA moves GATE at no more than its tail current over the gate's capacitance. The pass device must swing its source-gate voltage between the two load currents, and whatever part of that swing CC and the OTA do not supply in time is paid for by VOUT. This note writes that argument as bounds for R1 (release peak), R2 (return droop) and U3 (no-load start-up peak), checks each against runs of the droop and start-up benches on the schematic, and names the change of topology that would meet the rows it rules out. It closes with the extraction's over-count of the MIM capacitance, which flatters B4.

Every figure comes from ``studies/bounds/bounds.py`` at commit 12de13a, run from the repository's root as ``PYTHONPATH=src python3 studies/bounds/bounds.py STUDY --runs RUNS`` with STUDY one of sweep, points, droop, startup, reach and mim, unless a figure names another command. The droop and start-up runs are the bench decks of benches/ through ``laddroopsizer.benches.run`` on the schematic views of each design point, at ss_hot and ff_hot with VIN at 2.4 and 3.6 V. The droop runs add a save list and measurements of the pass device's current and Vsg to the bench and leave its own figures as they are. Nothing in this note was run on the extracted netlist except the B4 row at the end.

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Basis
   * - R2_return_droop
     - out of reach within the search's ranges
     - the charge bound needs at least 2.39 times the tail current that B2 leaves, for every pass width and divider, CC of 4 to 40 units and all of B6 as C_VRM
   * - R1_release_peak
     - not shown out of reach, stays in the target set
     - the charge bound leaves CC of 4 to 32 units open, and the simpler bound dVsg/k does not hold against the runs
   * - U3_startup_no_load_peak
     - no bound, stays in the target set
     - the known point meets it on the schematic at every corner and supply

Pass device at 125 C
~~~~~~~~~~~~~~~~~~~~

The sweep study runs one 1000/0.5 um instance of 20 fingers of pfet_g5v0d10v5 alone, with its body on the source, and sweeps Vsg from 0.05 to 1.4 V in 1 mV steps at fixed drain voltages. The slope dVsg/d ln(Id) is n UT in weak inversion and grows above it. At the drain voltage of the regulating block (VIN less 1.8 V), with the slopes of the starting design's four instances and the swing of its four and of the known point's five:

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN (V)
     - Least slope (mV)
     - n
     - Slope at 49 uA (mV)
     - Slope at 5 mA (mV)
     - Vsg 49 uA to 5 mA, 4 instances (mV)
     - The same, 5 instances (mV)
   * - ss_hot
     - 2.4
     - 61.1
     - 1.78
     - 65.6
     - 106.4
     - 346.8
     - 338.5
   * - ss_hot
     - 3.6
     - 60.9
     - 1.78
     - 65.4
     - 100.6
     - 344.5
     - 337.3
   * - ff_hot
     - 2.4
     - 61.0
     - 1.78
     - 65.4
     - 103.7
     - 343.7
     - 336.0
   * - ff_hot
     - 3.6
     - 60.9
     - 1.77
     - 65.2
     - 97.8
     - 340.0
     - 333.4

The least slope over 1 uA to 5 mA is 61 mV at both corners, so n is 1.78 with UT at 34.3 mV, not the 1.30 (44.6 mV) of the first estimate. At 49 uA the slope is within 8% of that least value, so the device is in weak inversion there. At 5 mA it is 92 to 106 mV and the device is in moderate inversion, which only widens the swing. The drain voltage hardly matters: from 0.22 to 2.25 V of drain the swing from 49 uA to 5 mA moves by less than 11 mV.

R2, return droop
~~~~~~~~~~~~~~~~

From no load the pass device carries the divider current, and B2 leaves the divider and the tail together 49 uA (50 uA less IBIAS). To carry 5 mA again, Vsg must rise from its no-load value to its 5 mA value. If only CC moved GATE, VOUT would fall by that swing over k, and k is below 1, so the droop would be at least the swing. With n UT at 44.6 mV the first estimate was 44.6 mV x ln(5 mA / 49 uA) = 206 mV. With the measured slope the weak-inversion floor is 282 mV, and the device curve itself gives 333 to 347 mV from 49 uA to 5 mA.

The estimate leaves the OTA out, and the OTA can pull GATE down by its tail current over the gate's capacitance. We therefore write the bound with it. Meeting R2 means VOUT stays within 200 mV of its loaded value. GATE then falls by at most 0.2 V x k plus I_tail t / C_g, so the pass current is at most f(Vsg_ret + 0.2 k + I_tail t / C_g), where f is the device curve at the drain voltage of VOUT at 1.6 V. Until the pass device carries the load, the shortfall comes out of the output capacitance:

.. code-block:: text

   0.2 V x C_out + Q_edge  >=  (C_g / I_tail) x integral from Vsg_ret + 0.2 k to Vsg(5 mA) of (5 mA - f(v)) dv

C_g is the total capacitance on GATE (CC, Cgd, Cgs and Cgb of the pass device), k is (CC + Cgd) / C_g, C_out is C_VRM + Cdb + (1 - k)(CC + Cgd), and Q_edge is the 12.5 pC that the 5 ns load edge spares. So the tail must carry at least C_g times the integral over (0.2 V x C_out + Q_edge). Each choice is made so that the bound can only come out low:

- k is the larger and C_g the smaller of their values at 0 A and at 5 mA, and C_out the larger
- the divider current is left out of the load
- neither the OTA nor the pass device has any delay, and the OTA gives its whole tail from the first instant

For one design the same inequality, solved for the least droop that its own tail allows, is a lower bound on its R2. The reach study computes it at the 10 us return, from the pass current that the run measured there, and does the same for B4 from 0.5 mA as a check that the bound does not also rule out a row that the designs meet:

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - VIN (V)
     - Pass current at the return (uA)
     - Vsg swing to the minimum (mV)
     - R2 bound (mV)
     - R2, 10 us (mV)
     - B4 bound (mV)
     - B4 (mV)
   * - start
     - ss_hot
     - 2.4
     - 31.0
     - 363
     - 350
     - 370
     - 183
     - 197.8
   * - start
     - ss_hot
     - 3.6
     - 31.1
     - 366
     - 354
     - 374
     - 183
     - 197.3
   * - start
     - ff_hot
     - 2.4
     - 37.1
     - 347
     - 343
     - 365
     - 181
     - 196.2
   * - start
     - ff_hot
     - 3.6
     - 37.2
     - 349
     - 346
     - 367
     - 180
     - 194.8
   * - known point
     - ss_hot
     - 2.4
     - 22.6
     - 375
     - 377
     - 421
     - 163
     - 197.0
   * - known point
     - ss_hot
     - 3.6
     - 22.6
     - 379
     - 382
     - 424
     - 164
     - 197.4
   * - known point
     - ff_hot
     - 2.4
     - 26.6
     - 361
     - 368
     - 413
     - 162
     - 197.5
   * - known point
     - ff_hot
     - 3.6
     - 26.6
     - 362
     - 371
     - 415
     - 163
     - 197.1
   * - known point, no CFF
     - ss_hot
     - 2.4
     - 22.6
     - 376
     - 376
     - 423
     - 163
     - 198.6
   * - known point, no CFF
     - ss_hot
     - 3.6
     - 22.6
     - 378
     - 380
     - 426
     - 164
     - 198.8
   * - known point, no CFF
     - ff_hot
     - 2.4
     - 26.6
     - 361
     - 366
     - 414
     - 162
     - 198.3
   * - known point, no CFF
     - ff_hot
     - 3.6
     - 26.6
     - 362
     - 369
     - 416
     - 162
     - 198.0

At the 10 us return the pass device carried 22.6 to 37.2 uA in every run, the divider current and well inside 49 uA. The bound holds in every run, and so does the first estimate of 206 mV. The runs at 10 us read 365 to 426 mV. The B4 bound lies 15 to 37 mV under the bench's B4, so the argument rules out none of the rows that the designs meet. At the known point the gate also swings past its no-load value while the load is off: 1 to 2 us after the release its Vsg was 0.11 to 0.44 V with 10 nA to 24 uA through the pass device, and R2 read 556 to 871 mV at those delays (the schematic study outside the project saw 630 to 1160 mV). In several runs of both known points VOUT also fell to between 1.59 and 1.69 V at no load 2 to 3 us after the release, below the B1 window, because the OTA overshoots as it brings the gate back.

To decide whether R2 is in reach at all, the reach study evaluates the tail that the bound asks for over the whole space and compares it with what B2 leaves, 49 uA less the divider current:

- pass width of 1 to 16 instances of 1000 um (the search's 2 to 8 inside), with the starting design's capacitances per instance at each corner
- CC of 0 to 40 units (the search's 4 to 40 inside)
- a divider of 1 to 48 uA, with the tail taking the rest of 49 uA
- C_VRM as all of B6's 220000 um2 at the capacitance density of the 30 x 30 um unit, less CC, which is more than any layout can hold

The table gives the least ratio of the tail asked for to the tail available, over every pass width and divider in the search's ranges:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - VIN (V)
     - Least ratio, CC 4 to 40 units, 2 to 8 instances
     - At CC 16
     - At CC 40
     - Least ratio, CC 0 to 40 units, 1 to 16 instances
     - CC the bound leaves open (units)
   * - R1
     - ff_hot
     - 2.4
     - 0.27
     - 0.57
     - 1.15
     - 0.13
     - 4 to 34
   * - R1
     - ff_hot
     - 3.6
     - 0.26
     - 0.56
     - 1.16
     - 0.12
     - 4 to 33
   * - R1
     - ss_hot
     - 2.4
     - 0.27
     - 0.57
     - 1.17
     - 0.12
     - 4 to 33
   * - R1
     - ss_hot
     - 3.6
     - 0.25
     - 0.57
     - 1.20
     - 0.11
     - 4 to 32
   * - R2
     - ff_hot
     - 2.4
     - 2.44
     - 7.36
     - 17.52
     - 0.46
     - none
   * - R2
     - ff_hot
     - 3.6
     - 2.42
     - 7.36
     - 17.65
     - 0.45
     - none
   * - R2
     - ss_hot
     - 2.4
     - 2.40
     - 7.44
     - 17.78
     - 0.41
     - none
   * - R2
     - ss_hot
     - 3.6
     - 2.39
     - 7.49
     - 18.05
     - 0.40
     - none

For R2 the tail would have to be at least 2.39 to 2.44 times what B2 leaves it, at 4 units of CC, and the ratio only grows with CC. Over any width only a CC of 0 or 1 unit, that is no Miller capacitor at all, escapes the bound. R2 is therefore out of reach for this topology within the search's ranges, and it leaves the target set with this bound as the reason. No limit is changed, and the row stays listed with its best figure.

R1, release peak
~~~~~~~~~~~~~~~~

On a release from 5 mA the pass current must fall to the divider current before VOUT stops rising. The first estimate takes dVsg between the operating points at 5 mA and at 0 A and k from the capacitances, as ``laddroopsizer.model.droop`` does for B4, and puts the peak at 1.8 V + dVsg / k, about 390 mV / k at ss_hot. The points study gives those figures, and the table sets them beside the charge bound and the bench's vout_peak:

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - VIN (V)
     - dVsg, 5 mA to 0 A (mV)
     - k
     - 1.8 V + dVsg/k (V)
     - Charge bound, no OTA (V)
     - Charge bound (V)
     - vout_peak (V)
     - R1 needs on GATE (uA)
     - R2 needs on GATE (uA)
   * - start
     - ss_hot
     - 2.4
     - 374
     - 0.905
     - 2.214
     - 2.179
     - 2.087
     - 2.157
     - 45
     - 371
   * - start
     - ss_hot
     - 3.6
     - 372
     - 0.906
     - 2.211
     - 2.182
     - 2.091
     - 2.160
     - 47
     - 384
   * - start
     - ff_hot
     - 2.4
     - 361
     - 0.892
     - 2.205
     - 2.167
     - 2.081
     - 2.150
     - 41
     - 325
   * - start
     - ff_hot
     - 3.6
     - 358
     - 0.893
     - 2.201
     - 2.170
     - 2.083
     - 2.152
     - 43
     - 334
   * - known point
     - ss_hot
     - 2.4
     - 388
     - 0.865
     - 2.249
     - 2.209
     - 2.002
     - 2.129
     - 52
     - 532
   * - known point
     - ss_hot
     - 3.6
     - 386
     - 0.866
     - 2.246
     - 2.212
     - 2.006
     - 2.132
     - 55
     - 543
   * - known point
     - ff_hot
     - 2.4
     - 375
     - 0.848
     - 2.243
     - 2.200
     - 1.998
     - 2.128
     - 48
     - 474
   * - known point
     - ff_hot
     - 3.6
     - 373
     - 0.849
     - 2.240
     - 2.204
     - 2.002
     - 2.129
     - 51
     - 492
   * - known point, no CFF
     - ss_hot
     - 2.4
     - 388
     - 0.873
     - 2.245
     - 2.206
     - 2.004
     - 2.140
     - 54
     - 560
   * - known point, no CFF
     - ss_hot
     - 3.6
     - 386
     - 0.874
     - 2.242
     - 2.209
     - 2.008
     - 2.142
     - 58
     - 572
   * - known point, no CFF
     - ff_hot
     - 2.4
     - 375
     - 0.857
     - 2.238
     - 2.196
     - 2.000
     - 2.137
     - 50
     - 497
   * - known point, no CFF
     - ff_hot
     - 3.6
     - 373
     - 0.858
     - 2.235
     - 2.201
     - 2.004
     - 2.138
     - 53
     - 516

The first estimate lies 49 to 120 mV above every run, so it is not a lower bound. Part of the gap is the capacitances. k from the mean of the two operating points is lower than the coupling at the weak-inversion end of the swing, where Cgs is smaller. The rest is the OTA. Even with k at its largest and the device curve at the peak's drain voltage, the charge bound without any OTA current lies 17 to 81 mV above the runs, so the starting design's 2 uA tail and the known point's 20 uA already lower the peak. With each design's own tail the charge bound (the same argument as for R2, with the excess of the pass current over the divider current at 1.95 V) lies 68 to 136 mV below the runs, so it holds.

Over the ranges the charge bound does not rule R1 out. At 4 units of CC, a 1 uA divider and all of B6 as C_VRM, it asks for a quarter of the tail that B2 leaves, and it rules R1 out only for 33 units of CC or more, at ss_hot and 3.6 V (the reach table above). R1 therefore stays in the target set. The runs of the schematic study outside the project, 2.109 to 2.138 V at ss_hot for tails of 2 to 200 uA at the starting sizes, suggest that the OTA's own response, not its current, holds the peak up, which this bound does not capture.

The last two columns of the table are the least current that GATE would need, at each design's own sizes, to meet R1 and R2. They are necessary figures and not sufficient ones. The first estimate of about 1 mA of pull-up for R1 rests on the time in which VOUT rises 150 mV, which we have not bounded.

U3, no-load start-up peak
~~~~~~~~~~~~~~~~~~~~~~~~~

No bound stands against U3, because the known point meets it on the schematic at every corner and supply. ``PYTHONPATH=src python3 studies/bounds/bounds.py startup --designs known_point known_point_no_cff`` runs benches/startup.sp with rload 1T:

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - Peak at 2.4 and 3.6 V (V)
   * - known point
     - tt
     - 1.9100
   * - known point
     - ss_cold
     - 1.8902
   * - known point
     - ss_hot
     - 1.9304
   * - known point
     - ff_hot
     - 1.9347
   * - known point, no CFF
     - tt
     - 1.9187
   * - known point, no CFF
     - ss_cold
     - 1.8996
   * - known point, no CFF
     - ss_hot
     - 1.9397
   * - known point, no CFF
     - ff_hot
     - 1.9431

The peak comes during the VIN ramp, before 48 us, where the ramps to 2.4 and 3.6 V are the same, so both supplies give the same figure. These are schematic runs, and the extracted known point is not run here.

The rival
~~~~~~~~~

Within the search's ranges R2 needs a current on GATE that the OTA cannot carry inside B2, and R1 most likely needs a faster response than the OTA gives. Two changes of topology would meet them without static current. Their sizes below are estimates from the figures of this note, not runs. The pull-down study (``PYTHONPATH=src python3 studies/bounds/bounds.py pull_down``, commit 4f5094a) gives the drive of a 0.5 um nfet_g5v0d10v5 at a drain of 1.4 V: 22.8 uA/um with its gate at 1.2 V and 79.3 uA/um at 1.8 V at ss_hot (34.1 and 97.2 uA/um at ff_hot), and 24.5 and 83.4 uA/um at a drain of 1.95 V.

- **A fast path on GATE.** A detector senses dVOUT/dt through a small MIM and drives an NMOS pull-down on GATE when VOUT falls and a PMOS pull-up when it rises, with its inputs held at the rails by high-value resistors so that it draws nothing at rest. The charge bound puts the least pull-down current for R2 at 325 to 572 uA at the designs of this note, and the least pull-up for R1 at 41 to 58 uA. Sized for 1 mA each way, the NMOS is 13 to 44 um of 0.5 um device, depending on whether the detector drives its gate to 1.8 or 1.2 V. The PMOS is 100 to 200 um, because the sweep of the pass device gives a 0.5 um pfet_g5v0d10v5 only 5.1 to 10.3 uA/um at a Vsg of 1.2 to 1.4 V at ss_hot. With their guard rings the devices take about 400 to 700 um2, and the two detector capacitors one 30 x 30 um unit each, two slots of the MIM array (about 2000 um2 at its 31.48 um pitch). The whole is about 2400 to 2700 um2, 2% of the starting block's 129223 um2, at no static current. A class-AB detector biased at a few uA would also work, but that current must fit in B2 beside the divider and the tail, and the known point left 2.6 uA in the schematic study outside the project. This path meets R2 and R1.
- **An overshoot clamp on VOUT.** An NMOS from VOUT to VSS, switched on through a MIM by a rising VOUT, sinks the pass current until the loop has raised the gate. It must take up to 5 mA at 1.95 V, which is 60 um of device with its gate at 1.8 V and 204 um at 1.2 V, about 200 to 600 um2 with its ring, plus one detector unit (about 1000 um2), again at no static current. A clamp with a DC threshold would conduct a little at 1.8 V in every corner and take B2's budget. The clamp meets R1 only. It gives no current when VOUT falls, so it does nothing for R2, and it does not see the slow overshoot of a start-up at 20 us/V.

U3 needs neither, since the known point's sizes meet it. The fast path on GATE is the next step for R2. Its first run should be R2 at ss_hot, 3.6 V and 10 us, the worst point of every design here.

Margins that the extraction flatters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic writes every MIM unit at its drawn size (``X0 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30``), so the devices carry no over-count. It sits in the C elements between the plates' nets, Cw26 from VOUT to gate (1479.59 fF) and Cw25 from VOUT to VSS (6819.77 fF) in the starting design's netlist. The mim study draws one unit alone with the layout's own drawer (met4 over the whole capm, via3 across it), labels its plates and extracts it with ``signoff extract studies/bounds/mim_unit.toml mim_unit``. Magic writes the MIM device and 76.87 fF between the plates beside it. capm lies between met4 and met3 across the whole unit, so none of this is in silicon.

``signoff extract signoff/ldo18.toml ldo18_decap`` at commit 12de13a gives the decap cell alone 1309.19 fF from GATE to VOUT and 6768.82 fF from VOUT to VSS, which are the 1.31 and 6.77 pF of doc/layout.rst, or 81.82 and 82.55 fF per unit. The 5 to 6 fF per unit beyond the lone unit is the met4 mesh over the met3 joins between units, where no capm shields it, so we keep it. The over-count is then 76.87 fF per unit. Against a unit of 1.818 pF at the nominal MIM corner it is 4.2%, and against 1.608 pF at ff_hot's low corner 4.8%.

``laddroopsizer.extraction`` (src/laddroopsizer/extraction.py) writes a copy of the extracted netlist with that overlap taken off. It counts the MIM units between each array's plates (CC, C_VRM and CFF), refuses a count that differs from the design, a unit of any size other than 30 x 30 um, a garbled MIM or C line and a plate pair with no C element or more than one, and takes units x 76.87 fF off that element. An element smaller than its overlap is refused as well. The command runs one row on both netlists:

.. code-block:: text

   PYTHONPATH=src python3 -m laddroopsizer.extraction ROW CORNER --vdd VIN [--at NAME=VALUE ...] [--design FILE]

It reads the row's bench, figure and limit from signoff/ldo18.toml and its limits file, runs the bench through ``laddroopsizer.benches`` on build/extracted/ldo18.spice and on the copy, and judges the copy's figure as own:extraction:ROW:CORNER:VIN against signoff/pending. An unlisted miss and a listed pass end with exit status 1, as for every item of our own. tests/test_extraction.py holds the copy, the refusals and the command's argument check, and reads the real extracted netlist of the default design.

At B4 for the starting design, at ss_hot and 2.4 V, on build/extracted/ldo18.spice from ``make extracted`` at commit 916cf2a and with the command at commit 12de13a:

.. list-table::
   :header-rows: 1

   * - Netlist
     - CC element (fF)
     - C_VRM element (fF)
     - B4_droop (mV)
   * - as extracted
     - 1479.59
     - 6819.77
     - 199.395
   * - overlap removed
     - 249.67
     - 516.43
     - 200.267

The overlap is worth 0.87 mV of droop here, more than the 0.6 mV by which the starting design meets B4, so the row misses once the overlap is taken out. signoff/pending does not list own:extraction:B4_droop:ss_hot:2.4, and the command says so and exits with 1.

Not run
~~~~~~~

- the droop and start-up benches on the extracted known points, and any bound at tt or ss_cold
- the fast path and the clamp, whose sizes above are estimates
- the charge bound over pass widths with other capacitances per um than the starting design's instance, and over a second MIM layer (cap_mim_m3_2), which the drawers do not use
- the over-count of a MIM unit of any size but 30 x 30 um, which the copy refuses
