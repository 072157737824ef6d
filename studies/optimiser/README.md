# Optimiser runs

The default design, designs/optimised.toml, is designs/neighbour_2.toml line for line. Only the first line, which names the command that wrote each file, differs. neighbour_2 is a probe made by `studies/optimiser/neighbour.py` around designs/neighbour.toml, itself a probe around the search's first result, designs/optimised_without_room.toml (Attempts 3 and 6 below). Given as starts, the probes are run first, and the search with room and three given starts found no candidate of its own that met as many rows within 300 runs, so it kept neighbour_2 and wrote it as designs/optimised.toml. With room and from the usual starts, the search alone met at most 10 of the 14 rows.

This record holds the searches, the attempts and the probes that led there. The search itself is described in doc/optimiser.rst, and the sign-off figures of the default design are the table under Result in that note.

| File | Holds |
|---|---|
| neighbour.py | judges one design point as the search judges a candidate, at the eleven binding corners, and prints each row's margin to the room and to its own limit; `--write FILE` writes the point |
| probes.txt | the probes around designs/optimised_without_room.toml, one per line |
| probes_2.txt | the probes around designs/neighbour.toml |
| twice_tail.py | B3 of the default design with its tail doubled, on the schematic |

The probe lists name the C_VRM knob `decap_units`, its name when they were run. From commit 1229b45 on it is `c_vrm_units`, and a line must be changed accordingly to run it again.

## Searches

Each search below used 300 bench runs, in /work/scratch run folders on the shared 8-core machine, with several searches running side by side. The seed is 1 unless the command names another. The op runs of the screen are counted apart and not taken from the budget. A candidate is complete when every job ran, and stopped when its runs ended early because it could no longer become the result.

| Search | Commit | Command | Op runs (points screened) | Candidates run | Best |
|---|---|---|---|---|---|
| screened, with room | 1ae9f4c | `python3 -m laddroopsizer optimise --budget 300 --seed 1` | 1183 (1270) | 29: 27 complete, 2 stopped | 10 of 14 rows at 35470 um2 |
| peer, with room | 1ae9f4c | the same with `--peer` | none | 79: 8 complete, 68 stopped, 3 undrawable | 9 of 14 rows at 113587 um2 |
| screened, without room | 24e2669 | `python3 -m laddroopsizer optimise --budget 300 --seed 1 --without-room` | 1193 (1269) | 29: 26 complete, 3 stopped | 12 of 14 rows at 34055 um2 |
| peer, without room | 24e2669 | the same with `--peer` | none | 81: 3 complete, 75 stopped, 1 undrawable, 2 voided | 12 of 14 rows at 78400 um2 (the known point without CFF, a start) |
| screened, without room | 322d660 | `python3 -m laddroopsizer optimise --budget 300 --seed 1 --without-room --population 20 --generations 4 --write designs/optimised_without_room.toml` | 1193 (1269) | 29: 26 complete, 3 stopped | 12 of 14 rows at 34055 um2, after 276 runs |
| screened, with room (attempt 1) | 322d660 | `python3 -m laddroopsizer optimise --budget 300 --seed 1` | 1159 (1269) | 29: 26 complete, 3 stopped | 10 of 14 rows at 39137 um2 |
| screened, with room (attempt 2) | 322d660 | the same with `--seed 2` | 1207 (1270) | 28: 25 complete, 1 stopped, 2 voided | 10 of 14 rows at 41995 um2 |
| screened, with room, given starts | 322d660 | `python3 -m laddroopsizer optimise --budget 300 --seed 1 --start designs/optimised_without_room.toml --start designs/neighbour.toml --write designs/optimised.toml` | 1397 (1540) | 37: 21 complete, 16 stopped | 12 of 14 rows at 66083 um2 (designs/neighbour.toml, a given start) |
| peer, with room, given starts | 322d660 | the same with `--peer` | none | 89: 2 complete, 82 stopped, 3 undrawable, 2 voided | 12 of 14 rows at 66083 um2 (designs/neighbour.toml, a given start) |
| screened, with room, three given starts | 0375550 | `python3 -m laddroopsizer optimise --budget 300 --seed 1 --start designs/optimised_without_room.toml --start designs/neighbour.toml --start designs/neighbour_2.toml --write designs/optimised.toml` | 1466 (1540) | 37: 21 complete, 16 stopped | 12 of 14 rows at 62020 um2 (designs/neighbour_2.toml, a given start) |
| peer, with room, three given starts | 0375550 | the same with `--peer` | none | 101: 3 complete, 89 stopped, 9 undrawable | 12 of 14 rows at 62020 um2 (designs/neighbour_2.toml, a given start) |

Commit 24e2669 only adds the `--without-room` option to 1ae9f4c. No candidate of any search met R1 or R2, so none met the whole target set. Of the candidates that ran the droop bench at 3.6 V, the release peak was 2.132 V at best (the known point) and the return droop 374 mV at best (the starting design), against 1.95 V and 200 mV.

With room inside the limits, no candidate of either search at commit 1ae9f4c met B5 and B4 together, and the screened search's best missed B5 (30.3 dB) and U3 (2.004 V). Without the room the screened search found 12 rows at 34055 um2 after 276 runs. designs/optimised_without_room.toml is that point. It was first written as designs/optimised.toml at commit 24e2669 by a second run of the same search, which took the same 29 candidates in the same order, and it was written again under its present name at commit 322d660 by the command in the table, with the same candidates in the same order and the same file. Commit 322d660 adds `--start`, the room of two results and a tail read back from its drawn width, none of which changes a search without room or given starts.

## Earlier runs

Four earlier sets of runs are not kept as results:

- At commit 1820a20 the search reached 12 rows at 33982 um2, but that point failed LVS. `signoff extract` of it found two drawer faults: a tail of 22 fingers of 2.5 um shorted TAIL to the pull-up's ENB inside the OTA cell, and CFF's met4 crossings shorted VSENSE to VFB where the decap ended below the wires of a divider standing on the IBIAS wire (CFF of 1 and 3 units beside a 3:6 divider of 5.73 x 27.4 um units and no C_VRM). With 2 and 5 units of CFF the decap reached above those wires and LVS passed. Both cases are now refused by the drawers (doc/optimiser.rst, Knobs).
- At commit 55b0474 the screen corrected B2 by an additive offset. The first large divider (about 770 uA) then moved every candidate's B2 by its own hundreds of uA, every candidate missed B2 on the screen, and the search spent 170 runs on dividers that lose B2. Commit bb3675e made the B2 correction a ratio.
- At commit bb3675e a cost that let a lost B2 rank first sent the search into dividers of hundreds of uA again, and those runs were stopped. Commit 55a814d ranks a lost kept row below any count of other misses.
- At commit 55a814d the search reached 12 rows at 30025 um2. `signoff sim --schematic` at every corner found that the point missed U3 at ss_cold and 2.4 V (2.402 V) and read B4 0.03 mV higher at 3.6 V than at 2.4 V, and it missed B4 on its extracted netlist. Commit 1ae9f4c added the U3 run at ss_cold, the B4 figure of the 3.6 V droop run and the room.

Before commit 322d660 the room was 3 mV on B4, 1 dB on B5, 5 deg on P0 and 20 mV on U2 and U3, from the first point alone and without the over-count.

## Attempts with room

The first result misses B4 on its extracted netlist (below), so the search was run with the room of two results (B4 4 mV, B5 1 dB, P0 3 deg, U2 and U3 10 mV). Attempts 1 to 4 are runs of the table above at commit 322d660.

### Attempts 1 and 2: the search alone, seeds 1 and 2

Both met 10 of the 14 rows and missed B5 and U3 besides R1 and R2. Their best candidates, with each row's figure at the search's corners:

| Row | Attempt 1 (seed 1), 39137 um2 | Attempt 2 (seed 2), 41995 um2 |
|---|---|---|
| knobs | pass 6 x 16 fingers, tail 14, pair 18 x 6, mirror 9 x 5, divider 2:4 of 1.41/17.1 um, CC 19, C_VRM 4, CFF 1 | pass 5 x 17 fingers, tail 17, pair 20 x 10, mirror 10 x 3, divider 1:2 of 0.69/8.8 um, CC 20, C_VRM 7, CFF 1 |
| B1_vout_min, B1_vout_max | 1.8 and 1.804 V, met | 1.8 and 1.804 V, met |
| B1_mc_vout_min, B1_mc_vout_max (three sigma) | 1.785 and 1.815 V, met | 1.758 and 1.842 V, met |
| B2_iq | 29.1 uA, met | 43.57 uA, met |
| B3_phase_margin | 87.36 deg, met | 83.67 deg, met |
| P0_pm_no_load | 61.88 deg, met | 66.66 deg, met |
| B4_droop | 194.9 mV, met | 194.8 mV, met |
| R1_release_peak | 2.286 V, missed | 2.215 V, missed |
| B5_psrr_10k | 29.72 dB, missed | 31.18 dB, missed |
| U1_startup | 0 us, met | 0 us, met |
| U2_startup_peak | 1.909 V, met | 1.892 V, met |
| R2_return_droop | 457.2 mV, missed | 416.5 mV, missed |
| U3_startup_no_load_peak | 2.154 V (ss_cold), missed | 1.980 V (ff_hot, 3.6 V), missed |

Over all their own complete candidates (25 and 24), the best B5 was 32.10 and 32.35 dB and the best U3 1.969 and 1.970 V, so neither search came near B5 inside the room. Every complete candidate of theirs but the starting design met B4 inside its room (25 of 25 and 24 of 24), with 17 to 36 units of CC and tails of 4 to 27 uA, and none of them reached B5's 36 dB. Two runs of the same searches before commit 322d660, with 5 deg of room on P0, met 10 rows as well (38724 and 34817 um2, missing B5 and U3) and are not kept.

### Attempt 3: probes around the first result

studies/optimiser/probes.txt holds the probes around designs/optimised_without_room.toml, and each was run at commit 322d660 with `PYTHONPATH=src python3 studies/optimiser/neighbour.py designs/optimised_without_room.toml LINE`. Figures are the worst at the eleven binding corners. The last column leaves out R1 and R2, which every probe misses.

| Probe | Knobs changed | Area (um2) | B2 (uA) | P0 (deg) | B4 (mV) | B5 (dB) | U3 (V) | Rows missed inside the room |
|---|---|---|---|---|---|---|---|---|
| base | none | 34055 | 46.28 | 58.39 | 199.9 | 36.49 | 1.9400 | B4, U3 |
| cc15 | cc 15 | 37456 | 46.28 | 58.94 | 198.0 | 35.92 | 1.9450 | B4, B5, U3 |
| cc16 | cc 16 | 37450 | 46.28 | 59.40 | 196.4 | 35.39 | 2.2760 | B4, B5, U3 |
| decap4 | decap 4 | 37450 | 46.28 | 54.85 | 199.7 | 36.49 | 1.9400 | B4 |
| decap10 | decap 10 | 44238 | 46.28 | 46.59 | 199.5 | 36.49 | 1.9400 | B4 |
| pass5 | pass_mult 5 | 33729 | 46.28 | 58.55 | 199.8 | 36.56 | 1.9350 | B4 |
| pass7 | pass_mult 7 | 35867 | 46.28 | 58.28 | 200.7 | 36.43 | 1.9440 | B4, U3 |
| cff3 | cff 3 | 37450 | 46.28 | 50.78 | 199.7 | 36.50 | 1.9380 | B4 |
| tail28 | tail_ratio 28 | 34392 | 49.16 | 54.47 | 199.7 | 37.31 | 2.3090 | B4, U3 |
| pair12 | cc 16 pair_finger 12 pair_half_nf 6 decap 4 | 39306 | 46.32 | 52.08 | 196.5 | 35.91 | 2.1970 | B4, B5, U3 |
| cc16_decap12 | cc 16 decap 12 | 47633 | 46.28 | 46.42 | 195.9 | 35.39 | 1.9490 | B5, U3 |
| cc16_pass5_decap12 | cc 16 pass_mult 5 decap 12 | 47307 | 46.28 | 46.34 | 196.4 | 35.45 | 1.9440 | B4, B5, U3 |
| cc16_tail27_decap20 | cc 16 tail_ratio 27 decap 20 | 58189 | 48.20 | 37.55 | 195.3 | 35.94 | 1.9940 | B5, U3 |
| cc16_tail27_decap28 | cc 16 tail_ratio 27 decap 28 | 65027 | 48.20 | 33.40 | 194.7 | 35.94 | 1.9470 | B5, U3 |
| cc16_tail27_pass5_decap24 | cc 16 tail_ratio 27 pass_mult 5 decap 24 | 61282 | 48.20 | 35.10 | 195.4 | 36.00 | 1.9650 | U3 |
| cc16_tail27_pass5_decap28 | cc 16 tail_ratio 27 pass_mult 5 decap 28 | 64699 | 48.20 | 33.21 | 195.1 | 36.00 | 1.9430 | U3 |
| neighbour | cc 16 tail_ratio 27 pass_mult 5 decap 28 cff 2 | 66083 | 48.20 | 34.24 | 194.9 | 36.00 | 1.9390 | none |
| neighbour_decap26 | cc 16 tail_ratio 27 pass_mult 5 decap 26 cff 2 | 61937 | 48.20 | 34.95 | 195.1 | 36.00 | 1.9450 | U3 |
| neighbour_cff3 | cc 16 tail_ratio 27 pass_mult 5 decap 28 cff 3 | 66083 | 48.20 | 31.92 | 194.8 | 36.00 | 1.9380 | P0 |
| neighbour_pair12 | cc 16 tail_ratio 27 pass_mult 5 decap 28 cff 2 pair_half_nf 6 | 67686 | 48.22 | 32.44 | 194.9 | 36.27 | 1.9480 | P0, U3 |

What the probes show:

- B4 is set within the 5 ns edge of the load step. The minimum of VOUT comes 0.56 ns after the edge ends (1.005563 us in the base probe's droop run at ss_hot and 3.6 V), so the droop is dVsg/k with k the share of the gate's capacitance that CC holds. C_VRM counts little (2 to 10 units: 0.35 mV), the pass width trades dVsg against the gate's capacitance (5 to 7 instances: 199.8 to 200.7 mV), and each unit of CC takes 1.7 to 1.9 mV off.
- Each unit of CC costs about 0.55 dB of B5, since the loop gain at 10 kHz is gm1 beta/(2 pi 10 kHz CC). The tail buys it back (25 to 28 uA: +0.8 dB) until B2 runs out.
- A faster OTA or a larger CC breaks U3 at ss_cold. During the ramp the OTA holds GATE low until VOUT passes 1.8 V and then slews GATE up at the tail's current. As the pass device turns off, GATE's rise through CC lifts VOUT, and at no load only the divider discharges it, while VFB rising with VOUT keeps the OTA driving GATE up. C_VRM divides that kick, and with 28 units the neighbour point below meets U3. The tail28 probe's start-up waveforms at ss_cold were looked at in a run whose deck was not kept, so their figures are not given here.
- C_VRM lowers the output pole at no load and costs P0 (2, 4 and 10 units: 58.4, 54.9 and 46.6 deg), and so does more CFF (1 to 3 units: 58.4 to 50.8 deg).

The probe named neighbour meets every row but R1 and R2 inside the room, at 66083 um2. `PYTHONPATH=src python3 studies/optimiser/neighbour.py designs/optimised_without_room.toml neighbour cc_units=16 tail_ratio=27 pass_mult=5 decap_units=28 cff_units=2 --write designs/neighbour.toml` wrote it at commit 322d660.

### Attempt 4: the search from that probe

`--start` runs a given design point file after the starting design, and puts it in the first population of every round. From designs/optimised_without_room.toml and designs/neighbour.toml the screened search ran 34 candidates of its own after the two starts. Its own best met 10 rows (42836 um2, missing B5 with 31.06 dB and U3 with 1.995 V), and none of its own candidates met 11, so its result was designs/neighbour.toml, which was the default design from commit d460879 until commit 60477ae. The first result, as a start, missed B4 inside its room at 2.4 V (198.6 mV) and was stopped after 2 runs.

### Attempt 5: the screen with CFF

The search with room was also run with the screen's CFF switched on (`SCREEN_CFF` in the old optimise/screen.py), from the usual starts and from the two given starts. That switch was set in a working copy of commit d460879 that was not committed, so the figures of those runs are dropped. `SCREEN_CFF` is gone since: the one screen in model/screen.py screens CFF with the model's third-order form.

### Attempt 6: a second round of probes, and the search from it

studies/optimiser/probes_2.txt holds probes around designs/neighbour.toml, run at commit 0375550 with `PYTHONPATH=src python3 studies/optimiser/neighbour.py designs/neighbour.toml LINE`:

| Probe | Knobs changed | Area (um2) | B2 (uA) | P0 (deg) | B4 (mV) | B5 (dB) | U3 (V) | Rows missed inside the room |
|---|---|---|---|---|---|---|---|---|
| decap24_pair12 | decap 24 pair half nf 6 | 62603 | 48.22 | 33.83 | 195.3 | 36.27 | 1.9710 | U3 |
| decap24_passnf18 | decap 24 pass_nf 18 | 61282 | 48.20 | 35.60 | 196.1 | 36.03 | 1.9550 | B4, U3 |
| decap22_pass6x16 | decap 22 pass_nf 16 pass_mult 6 | 57790 | 48.20 | 36.51 | 195.7 | 36.01 | 1.9720 | U3 |
| decap24_pass4 | decap 24 pass_mult 4 | 61282 | 48.19 | 35.47 | 198.0 | 36.05 | 1.9510 | B4, U3 |
| decap24_mirror8 | decap 24 mirror_nf 8 | 61282 | 48.20 | 35.71 | 195.3 | 36.00 | 1.9560 | U3 |
| decap24_cff1 | decap 24 cff 1 | 61282 | 48.20 | 35.10 | 195.4 | 36.00 | 1.9650 | U3 |
| decap26_passnf18 | decap 26 pass_nf 18 | 61937 | 48.20 | 34.82 | 196.0 | 36.03 | 1.9420 | B4, U3 |
| decap22_passnf18_pair12 | decap 22 pass_nf 18 pair half nf 6 | 59393 | 48.22 | 34.49 | 196.3 | 36.30 | 1.9850 | B4, U3 |
| decap20_passnf16 | decap 20 pass_nf 16 | 57790 | 48.19 | 37.22 | 198.4 | 36.05 | 1.9870 | B4, U3 |
| decap24_tail26_pair12 | decap 24 tail 26 pair half nf 6 | 61769 | 47.30 | 35.23 | 195.4 | 35.99 | 1.9390 | B5 |
| decap24_tail26_pair14 | decap 24 tail 26 pair half nf 7 | 63073 | 47.31 | 33.82 | 195.4 | 36.18 | 1.9430 | U3 |
| decap22_tail26_pair14 | decap 22 tail 26 pair half nf 7 | 60996 | 47.31 | 34.62 | 195.6 | 36.18 | 1.9570 | U3 |
| decap20_tail26_pair14 | decap 20 tail 26 pair half nf 7 | 59701 | 47.31 | 35.51 | 195.7 | 36.18 | 1.9740 | U3 |
| decap24_tail26_pair16 | decap 24 tail 26 pair half nf 8 | 64376 | 47.33 | 32.70 | 195.5 | 36.32 | 1.9500 | P0, U3 |
| decap22_tail26_pair12x11 | decap 22 tail 26 pair half nf 6 pair finger 11 | 59393 | 47.31 | 34.68 | 195.6 | 36.17 | 1.9560 | U3 |
| neighbour_2 | decap 24 tail 26 pair half nf 6 pair finger 10 | 62020 | 47.30 | 34.74 | 195.4 | 36.06 | 1.9380 | none |

Fewer units of C_VRM break U3 unless the tail comes down too, and a tail of 26 uA needs a wider pair to keep B5 inside its room. The probe neighbour_2 (C_VRM 24 units, a 26 uA tail and a pair of 12 fingers of 10 um) meets every row but R1 and R2 inside the room at 62020 um2, 6% less than neighbour, with more margin on B2, P0 and U3 and 0.5 mV less on B4. The same command with `--write designs/neighbour_2.toml` wrote it at commit 0375550.

From the three files as given starts the screened search ran 33 candidates of its own. They met 10 rows at most (the smallest at 34039 um2, first after 56 runs), so the search kept designs/neighbour_2.toml, and `python3 -m laddroopsizer optimise --budget 300 --seed 1 --start designs/optimised_without_room.toml --start designs/neighbour.toml --start designs/neighbour_2.toml --write designs/optimised.toml` at commit 0375550 wrote it as designs/optimised.toml, the default design.

## Peer comparison

From the two searches without room at commit 24e2669, screened over peer:

| Figure | Screened | Peer | Ratio |
|---|---|---|---|
| area reached | 34055 um2 | 78400 um2 | 0.43 |
| bench runs to the first point meeting the whole target set | none in 300 | none in 300 | none |
| bench runs to the first point meeting its 12 rows met, any point | 276 | 22 | 12.5 |
| bench runs to the first point meeting those 12 rows, of the search's own | 276 | none in 300 | below 0.92 |
| most rows met by a point of the search's own | 12 | 7 (stopped after 8 rows were judged) |  |

The peer's 12 rows came from its first population, which holds the known point without CFF, so its 22 runs measure the hint and not the search. Its own points met at most 7 rows, because most of them lost B4 or P0 of the starting design within two or three runs and were stopped there. The screened search ranks the starts like any other point, and the screen never put the known points among the two that each round runs. With room, the areas were 35470 um2 (10 rows) against 113587 um2 (9 rows), a ratio of 0.31, and neither reached 11 rows.

With room and the three given starts (commit 0375550), screened over peer:

| Figure | Screened | Peer | Ratio |
|---|---|---|---|
| area reached | 62020 um2 | 62020 um2 | 1.00 |
| bench runs to the first point meeting the whole target set | none in 300 | none in 300 | none |
| bench runs to the first point meeting its 12 rows, any point | 24 (designs/neighbour.toml) | 24 (designs/neighbour.toml) | 1.00 |
| candidates of the search's own (complete) | 33 (18) | 97 (0) |  |
| most rows met by a complete candidate of the search's own | 10, first after 56 runs | none complete; 7 at most, stopped |  |

Both reached the same points after the same runs, because they are given starts, so these ratios measure the probes and not the searches. Of their own candidates, the screened search completed 18 and reached 10 rows. The peer completed none of its 97: 88 lost a row of the starting design, could no longer beat the best within 0 to 7 runs or were cut short by the end of the budget, and 9 were refused by the drawers. The runs with two given starts at commit 322d660 compare the same way: 34 candidates of the screened search's own, 19 complete, 10 rows at most, against 86 of the peer's, none complete.

## The first result, without room

The sizes of designs/optimised_without_room.toml, which was named designs/optimised.toml until commit 322d660:

| Part | designs/optimised_without_room.toml |
|---|---|
| pass device | 6 x 1000/0.5 um, 20 fingers |
| input pair | 95/2 um, 10 fingers |
| mirror | 59.5/2 um, 7 fingers |
| tail (current) | 62.475/2 um, 7 fingers (25 uA) |
| divider | 3 + 6 units of 2.85 x 16 um (17.5 uA at ss_hot) |
| CC, C_VRM, CFF | 14, 2 and 1 units of 30 x 30 um |
| top cell | 315.8 x 107.8 um, 34055 um2 |

The screen of that commit put this point's loop crossing at 667 kHz at ss_hot, 2.4 V and 5 mA, and its divider's three-sigma mismatch at 8.7 mV. Against it, the default design has one pass instance less, two more units of CC for B4, a wider pair and 1 uA more tail for B5, 22 more units of C_VRM for U3 at ss_cold and one more unit of CFF.

The search judged the point at the binding corners. To check those corners, a copy of the worktree at commit 24e2669 with this point as designs/optimised.toml (its name then) was built with `make views DESIGN=designs/optimised.toml` and run with signoff as it is:

- `signoff run signoff/ldo18.toml --only drc,lvs,lef` passed drc, lvs and lef for all five cells and reported ldo18.area_um2 = 34055.
- `signoff sim signoff/ldo18.toml regulation quiescent loop psrr droop startup --schematic --samples 0 -j 2` ran every row on the schematic at all four corners and both supplies.
- `signoff sim signoff/ldo18.toml regulation --schematic --samples 40 -j 2` ran the B1 mismatch rows.
- `signoff extract signoff/ldo18.toml ldo18` and then the same sim without `--schematic` ran every row on the extracted netlist, without the mismatch samples.

This is not the sign-off. Neither `signoff run` of spec, pex, rebuilt and faults nor the extracted mismatch samples were run, and the block's default was then the known point.

| Row | Limit | Search, binding corners | Schematic, every corner (worst at) | Margin | Extracted, every corner (worst at) |
|---|---|---|---|---|---|
| B1_vout_min | 1.746 V at least | 1.8003 V | 1.8003 V (ss_cold, 2.4 V) | 54.3 mV | 1.8003 V |
| B1_vout_max | 1.854 V at most | 1.8043 V | 1.8043 V (ff_hot, 3.6 V) | 49.7 mV | 1.8043 V |
| B1_mc_vout_min, 40 samples | 1.746 V at least | 1.7913 V (three sigma) | 1.7929 V (tt, 2.4 V, sample 5) | 46.9 mV | not run |
| B1_mc_vout_max, 40 samples | 1.854 V at most | 1.8087 V (three sigma) | 1.8072 V (tt, 2.4 V, sample 6) | 46.8 mV | not run |
| B2_iq | 50 uA at most | 46.28 uA | 46.28 uA (ff_hot, 3.6 V) | 3.72 uA | 46.47 uA |
| B3_phase_margin | 45 deg at least | 85.61 deg | 83.94 deg (ff_hot, 50 uA, 2.4 V) | 38.9 deg | 83.21 deg |
| P0_pm_no_load | 30 deg at least | 58.39 deg | 58.39 deg (ss_cold, 2.4 V) | 28.4 deg | 56.77 deg |
| B4_droop | 200 mV at most | 199.85 mV | 199.85 mV (ss_hot, 3.6 V) | 0.15 mV | 201.81 mV, missed |
| R1_release_peak | 1.95 V at most | 2.312 V, missed | 2.403 V (ss_cold, 2.4 V), missed | -453 mV | 2.355 V, missed |
| B5_psrr_10k | 35 dB at least | 36.49 dB | 36.49 dB (ss_hot, 2.4 V) | 1.49 dB | 35.94 dB |
| U1_startup | 50 us at most | 0 us | 0 us | 50 us | 0 us |
| U2_startup_peak | 1.95 V at most | 1.8732 V | 1.8732 V (ff_hot, 2.4 V) | 76.8 mV | 1.8761 V |
| R2_return_droop | 200 mV at most | 448.5 mV, missed | 1006 mV (ss_cold, 2 us, 2.4 V), missed | -806 mV | 1156 mV, missed |
| U3_startup_no_load_peak | 1.95 V at most | 1.9400 V | 1.9400 V (ff_hot, 2.4 V) | 10.0 mV | 1.9450 V |

On the schematic the point meets every row of the target set at every corner and supply but R1 and R2, and it keeps every row that the starting design meets. The binding corners of the search agree with the runs at every corner for all rows but R1 and R2, whose worst corner is ss_cold at 2.4 V (the search reads them at ss_hot, 3.6 V) and which miss at every corner. The 40 mismatch samples lie within 1.7929 to 1.8072 V, a spread of about 7 mV against the 2.9 mV sigma of the divider alone, so the input pair's offset adds to it.

B4 meets its limit by 0.15 mV on the schematic and misses it by 1.81 mV on the extracted netlist (at ss_hot, 3.6 V and at three more of the eight corners and supplies), so this point does not pass the sign-off as it stands. The room was meant for exactly this. With the room of commit 1ae9f4c the search found no point that meets B5 and B4 together within 300 runs, and with the room of two results it met both only from a start that the probes found. U3 keeps 5 mV on the extracted netlist and B5 0.94 dB. The startup_late_bias and startup_no_bias rows of our own are met on both netlists (1.8043 V and 0.79 V at most).

## The default design's runs

The extracted figures of the default design, its margins and the rows with the MIM overlap taken out are the table under Result in doc/optimiser.rst. The figures of the search and of the schematic come from these runs:

- Search: the summary of the search with the three given starts at commit 0375550, at its eleven binding corners, with the divider's three-sigma screen for the mismatch rows.
- Schematic: `signoff sim signoff/ldo18.toml regulation quiescent loop psrr droop startup --schematic --samples 0 -j 2`, and `signoff sim signoff/ldo18.toml regulation --schematic --samples 40 -j 2` for the mismatch rows, at commit 60477ae.

| Row | Limit | Search, binding corners | Schematic, every corner (worst at) |
|---|---|---|---|
| B1_vout_min | 1.746 V at least | 1.8002 V | 1.8002 V (ss_cold, 2.4 V) |
| B1_vout_max | 1.854 V at most | 1.8041 V | 1.8041 V (ff_hot, 3.6 V) |
| B1_mc_vout_min, 40 samples | 1.746 V at least | 1.7913 V (three sigma) | 1.7921 V (tt, 2.4 V, sample 4) |
| B1_mc_vout_max, 40 samples | 1.854 V at most | 1.8088 V (three sigma) | 1.8106 V (tt, 2.4 V, sample 10) |
| B2_iq | 50 uA at most | 47.30 uA | 47.30 uA (ff_hot, 3.6 V) |
| B3_phase_margin | 45 deg at least | 76.97 deg | 76.97 deg (ss_cold, 50 uA, 2.4 V) |
| P0_pm_no_load | 30 deg at least | 34.74 deg | 34.74 deg (ss_cold, 2.4 V) |
| B4_droop | 200 mV at most | 195.4 mV | 195.41 mV (ss_hot, 3.6 V) |
| R1_release_peak | 1.95 V at most | 2.201 V, missed | 2.201 V (ss_hot, 3.6 V), missed |
| B5_psrr_10k | 35 dB at least | 36.06 dB | 36.06 dB (ss_hot, 2.4 V) |
| U1_startup | 50 us at most | 0 us | 0 us |
| U2_startup_peak | 1.95 V at most | 1.869 V | 1.8686 V (ff_hot, 2.4 V) |
| R2_return_droop | 200 mV at most | 435.7 mV, missed | 1158 mV (ss_cold, 3 us, 2.4 V), missed |
| U3_startup_no_load_peak | 1.95 V at most | 1.938 V | 1.9382 V (ff_hot, 2.4 V) |

The search's corners agree with every corner for all rows. The worst corner differs only for U3, which peaks at the same value at both supplies at ff_hot and moves to ss_cold on the extracted netlist. At each row's worst corner the extraction moved B4 by +2.00 mV, B5 by -0.54 dB, P0 by -0.05 deg and U2 by +2.8 mV, each inside its room. U3 moved by +4.8 mV at ff_hot and 2.4 V but by +10.3 mV at ss_cold (from 1.9335 V on the schematic), a little more than its 10 mV room, so its worst corner moved to ss_cold.

Magic's double count of the MIM overlap raises CC and C_VRM on the extracted netlist by 4 to 5%, which flatters B4 and burdens U3. `PYTHONPATH=src python3 -m laddroopsizer.extraction B4_droop ss_hot --vdd 2.4` on the extracted netlist of commit 60477ae gives B4 at 2.4 V both ways, beside the worst figures of the design note's table:

| Row, corner, VIN | As extracted | Overlap taken out |
|---|---|---|
| B4_droop, ss_hot, 2.4 V | 196.92 mV | 197.83 mV |

The overlap moves P0 by 0.14 deg, and taking it out lowers U3 by 33 mV.

From commit d460879 until commit 60477ae the default was designs/neighbour.toml (66083 um2). Its `signoff run` at commit d460879 met the same rows, with B4 197.07 mV, B5 35.47 dB, P0 34.12 deg, B2 48.38 uA and U3 1.9462 V at worst on the extracted block.

## Twice the tail

Finding 12 of the design review asks whether a larger tail breaks B3 at 50 uA. `PYTHONPATH=src python3 studies/optimiser/twice_tail.py` at commit 60477ae runs the loop bench on the schematic of the default design as designed and with its tail at twice its width (twice the fingers), at every corner, both supplies and 50 uA and 5 mA. B3 is 60.06 deg at worst with the doubled tail (ss_cold, 50 uA and 3.6 V), against 76.97 deg as designed. The doubled tail is netlisted only, since the OTA cell draws at most 8 tail fingers.
