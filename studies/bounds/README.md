# Rows out of reach

The regulator recovers from a load step in two ways. CC carries a fraction k of every VOUT step onto GATE at once, and the OTA moves GATE at no more than its tail current over the gate's capacitance. The pass device must swing its source-gate voltage between the two load currents, and whatever part of that swing CC and the OTA do not supply in time is paid for by VOUT. This study writes that argument as bounds for R1 (release peak), R2 (return droop) and U3 (no-load start-up peak), checks each against runs of the droop and start-up benches on the schematic, and names the change of topology that would meet the rows it rules out. It closes with the extraction's over-count of the MIM capacitance, which flatters B4. doc/optimiser.rst gives the outcome in brief.

Every figure comes from `studies/bounds/bounds.py` at commit 12de13a, run from the repository's root as `PYTHONPATH=src python3 studies/bounds/bounds.py STUDY --runs RUNS` with STUDY one of sweep, points, droop, startup, reach and mim, unless a figure names another command. The droop and start-up runs are the bench decks of benches/ through `laddroopsizer.benches.run` on the schematic views of each design point, at ss_hot and ff_hot with VIN at 2.4 and 3.6 V. The droop runs add a save list and measurements of the pass device's current and Vsg to the bench and leave its own figures as they are. Nothing in this study was run on the extracted netlist except the B4 row at the end.

| Row | Verdict | Basis |
|---|---|---|
| R2_return_droop | out of reach within the search's ranges, stays in the target set | the charge bound needs at least 2.39 times the tail current that B2 leaves, for every pass width and divider, CC of 4 to 40 units and all of B6 as C_VRM |
| R1_release_peak | not shown out of reach, stays in the target set | the charge bound leaves CC of 4 to 32 units open, and the simpler bound dVsg/k does not hold against the runs |
| U3_startup_no_load_peak | no bound, stays in the target set | the known point meets it on the schematic at every corner and supply |

## Pass device at 125 C

The sweep study runs one 1000/0.5 um instance of 20 fingers of pfet_g5v0d10v5 alone, with its body on the source, and sweeps Vsg from 0.05 to 1.4 V in 1 mV steps at fixed drain voltages. The slope dVsg/d ln(Id) is n UT in weak inversion and grows above it. At the drain voltage of the regulating block (VIN less 1.8 V), with the slopes of the starting design's four instances and the swing of its four and of the known point's five:

| Corner | VIN (V) | Least slope (mV) | n | Slope at 49 uA (mV) | Slope at 5 mA (mV) | Vsg 49 uA to 5 mA, 4 instances (mV) | The same, 5 instances (mV) |
|---|---|---|---|---|---|---|---|
| ss_hot | 2.4 | 61.1 | 1.78 | 65.6 | 106.4 | 346.8 | 338.5 |
| ss_hot | 3.6 | 60.9 | 1.78 | 65.4 | 100.6 | 344.5 | 337.3 |
| ff_hot | 2.4 | 61.0 | 1.78 | 65.4 | 103.7 | 343.7 | 336.0 |
| ff_hot | 3.6 | 60.9 | 1.77 | 65.2 | 97.8 | 340.0 | 333.4 |

The least slope over 1 uA to 5 mA is 61 mV at both corners, so n is 1.78 with UT at 34.3 mV, not the 1.30 (44.6 mV) of the first estimate. At 49 uA the slope is within 8% of that least value, so the device is in weak inversion there. At 5 mA it is 92 to 106 mV and the device is in moderate inversion, which only widens the swing. The drain voltage hardly matters: from 0.22 to 2.25 V of drain the swing from 49 uA to 5 mA moves by less than 11 mV.

## R2, return droop

From no load the pass device carries the divider current, and B2 leaves the divider and the tail together 49 uA (50 uA less IBIAS). To carry 5 mA again, Vsg must rise from its no-load value to its 5 mA value. If only CC moved GATE, VOUT would fall by that swing over k, and k is below 1, so the droop would be at least the swing. With n UT at 44.6 mV the first estimate was 44.6 mV x ln(5 mA / 49 uA) = 206 mV. With the measured slope the weak-inversion floor is 282 mV, and the device curve itself gives 333 to 347 mV from 49 uA to 5 mA.

The estimate leaves the OTA out, and the OTA can pull GATE down by its tail current over the gate's capacitance. We therefore write the bound with it. Meeting R2 means VOUT stays within 200 mV of its loaded value. GATE then falls by at most 0.2 V x k plus I_tail t / C_g, so the pass current is at most f(Vsg_ret + 0.2 k + I_tail t / C_g), where f is the device curve at the drain voltage of VOUT at 1.6 V. Until the pass device carries the load, the shortfall comes out of the output capacitance:

~~~
0.2 V x C_out + Q_edge  >=  (C_g / I_tail) x integral from Vsg_ret + 0.2 k to Vsg(5 mA) of (5 mA - f(v)) dv
~~~

C_g is the total capacitance on GATE (CC, Cgd, Cgs and Cgb of the pass device), k is (CC + Cgd) / C_g, C_out is C_VRM + Cdb + (1 - k)(CC + Cgd), and Q_edge is the 12.5 pC that the 5 ns load edge spares. So the tail must carry at least C_g times the integral over (0.2 V x C_out + Q_edge). Each choice is made so that the bound can only come out low:

- k is the larger and C_g the smaller of their values at 0 A and at 5 mA, and C_out the larger
- the divider current is left out of the load
- neither the OTA nor the pass device has any delay, and the OTA gives its whole tail from the first instant

For one design the same inequality, solved for the least droop that its own tail allows, is a lower bound on its R2. The reach study computes it at the 10 us return, from the pass current that the run measured there, and does the same for B4 from 0.5 mA as a check that the bound does not also rule out a row that the designs meet:

| Design | Corner | VIN (V) | Pass current at the return (uA) | Vsg swing to the minimum (mV) | R2 bound (mV) | R2, 10 us (mV) | B4 bound (mV) | B4 (mV) |
|---|---|---|---|---|---|---|---|---|
| start | ss_hot | 2.4 | 31.0 | 363 | 350 | 370 | 183 | 197.8 |
| start | ss_hot | 3.6 | 31.1 | 366 | 354 | 374 | 183 | 197.3 |
| start | ff_hot | 2.4 | 37.1 | 347 | 343 | 365 | 181 | 196.2 |
| start | ff_hot | 3.6 | 37.2 | 349 | 346 | 367 | 180 | 194.8 |
| known point | ss_hot | 2.4 | 22.6 | 375 | 377 | 421 | 163 | 197.0 |
| known point | ss_hot | 3.6 | 22.6 | 379 | 382 | 424 | 164 | 197.4 |
| known point | ff_hot | 2.4 | 26.6 | 361 | 368 | 413 | 162 | 197.5 |
| known point | ff_hot | 3.6 | 26.6 | 362 | 371 | 415 | 163 | 197.1 |
| known point, no CFF | ss_hot | 2.4 | 22.6 | 376 | 376 | 423 | 163 | 198.6 |
| known point, no CFF | ss_hot | 3.6 | 22.6 | 378 | 380 | 426 | 164 | 198.8 |
| known point, no CFF | ff_hot | 2.4 | 26.6 | 361 | 366 | 414 | 162 | 198.3 |
| known point, no CFF | ff_hot | 3.6 | 26.6 | 362 | 369 | 416 | 162 | 198.0 |

At the 10 us return the pass device carried 22.6 to 37.2 uA in every run, the divider current and well inside 49 uA. The bound holds in every run, and so does the first estimate of 206 mV. The runs at 10 us read 365 to 426 mV. The B4 bound lies 15 to 37 mV under the bench's B4, so the argument rules out none of the rows that the designs meet. At the known point the gate also swings past its no-load value while the load is off: 1 to 2 us after the release its Vsg was 0.11 to 0.44 V with 10 nA to 24 uA through the pass device, and R2 read 556 to 871 mV at those delays (the schematic study outside the project saw 630 to 1160 mV). In several runs of both known points VOUT also fell to between 1.59 and 1.69 V at no load 2 to 3 us after the release, below the B1 window, because the OTA overshoots as it brings the gate back.

To decide whether R2 is in reach at all, the reach study evaluates the tail that the bound asks for over the whole space and compares it with what B2 leaves, 49 uA less the divider current:

- pass width of 1 to 16 instances of 1000 um (the search's 2 to 8 inside), with the starting design's capacitances per instance at each corner
- CC of 0 to 40 units (the search's 4 to 40 inside)
- a divider of 1 to 48 uA, with the tail taking the rest of 49 uA
- C_VRM as all of B6's 220000 um2 at the capacitance density of the 30 x 30 um unit, less CC, which is more than any layout can hold

The table gives the least ratio of the tail asked for to the tail available, over every pass width and divider in the search's ranges:

| Row | Corner | VIN (V) | Least ratio, CC 4 to 40 units, 2 to 8 instances | At CC 16 | At CC 40 | Least ratio, CC 0 to 40 units, 1 to 16 instances | CC the bound leaves open (units) |
|---|---|---|---|---|---|---|---|
| R1 | ff_hot | 2.4 | 0.27 | 0.57 | 1.15 | 0.13 | 4 to 34 |
| R1 | ff_hot | 3.6 | 0.26 | 0.56 | 1.16 | 0.12 | 4 to 33 |
| R1 | ss_hot | 2.4 | 0.27 | 0.57 | 1.17 | 0.12 | 4 to 33 |
| R1 | ss_hot | 3.6 | 0.25 | 0.57 | 1.20 | 0.11 | 4 to 32 |
| R2 | ff_hot | 2.4 | 2.44 | 7.36 | 17.52 | 0.46 | none |
| R2 | ff_hot | 3.6 | 2.42 | 7.36 | 17.65 | 0.45 | none |
| R2 | ss_hot | 2.4 | 2.40 | 7.44 | 17.78 | 0.41 | none |
| R2 | ss_hot | 3.6 | 2.39 | 7.49 | 18.05 | 0.40 | none |

For R2 the tail would have to be at least 2.39 to 2.44 times what B2 leaves it, at 4 units of CC, and the ratio only grows with CC. Over any width only a CC of 0 or 1 unit, that is no Miller capacitor at all, escapes the bound. R2 is therefore out of reach for this topology within the search's ranges. It stays in the search's target set (`TARGET_SET` in src/laddroopsizer/optimise/targets.py), so no candidate meets the whole set and the rows met decide among the rest. No limit is changed, and the row stays listed in signoff/pending with this bound as its reason.

## R1, release peak

On a release from 5 mA the pass current must fall to the divider current before VOUT stops rising. The first estimate takes dVsg between the operating points at 5 mA and at 0 A and k from the capacitances, as `laddroopsizer.model.droop` does for B4, and puts the peak at 1.8 V + dVsg / k, about 390 mV / k at ss_hot. The points study gives those figures, and the table sets them beside the charge bound and the bench's vout_peak:

| Design | Corner | VIN (V) | dVsg, 5 mA to 0 A (mV) | k | 1.8 V + dVsg/k (V) | Charge bound, no OTA (V) | Charge bound (V) | vout_peak (V) | R1 needs on GATE (uA) | R2 needs on GATE (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| start | ss_hot | 2.4 | 374 | 0.905 | 2.214 | 2.179 | 2.087 | 2.157 | 45 | 371 |
| start | ss_hot | 3.6 | 372 | 0.906 | 2.211 | 2.182 | 2.091 | 2.160 | 47 | 384 |
| start | ff_hot | 2.4 | 361 | 0.892 | 2.205 | 2.167 | 2.081 | 2.150 | 41 | 325 |
| start | ff_hot | 3.6 | 358 | 0.893 | 2.201 | 2.170 | 2.083 | 2.152 | 43 | 334 |
| known point | ss_hot | 2.4 | 388 | 0.865 | 2.249 | 2.209 | 2.002 | 2.129 | 52 | 532 |
| known point | ss_hot | 3.6 | 386 | 0.866 | 2.246 | 2.212 | 2.006 | 2.132 | 55 | 543 |
| known point | ff_hot | 2.4 | 375 | 0.848 | 2.243 | 2.200 | 1.998 | 2.128 | 48 | 474 |
| known point | ff_hot | 3.6 | 373 | 0.849 | 2.240 | 2.204 | 2.002 | 2.129 | 51 | 492 |
| known point, no CFF | ss_hot | 2.4 | 388 | 0.873 | 2.245 | 2.206 | 2.004 | 2.140 | 54 | 560 |
| known point, no CFF | ss_hot | 3.6 | 386 | 0.874 | 2.242 | 2.209 | 2.008 | 2.142 | 58 | 572 |
| known point, no CFF | ff_hot | 2.4 | 375 | 0.857 | 2.238 | 2.196 | 2.000 | 2.137 | 50 | 497 |
| known point, no CFF | ff_hot | 3.6 | 373 | 0.858 | 2.235 | 2.201 | 2.004 | 2.138 | 53 | 516 |

The first estimate lies 49 to 120 mV above every run, so it is not a lower bound. Part of the gap is the capacitances. k from the mean of the two operating points is lower than the coupling at the weak-inversion end of the swing, where Cgs is smaller. The rest is the OTA. Even with k at its largest and the device curve at the peak's drain voltage, the charge bound without any OTA current lies 17 to 81 mV above the runs, so the starting design's 2 uA tail and the known point's 20 uA already lower the peak. With each design's own tail the charge bound (the same argument as for R2, with the excess of the pass current over the divider current at 1.95 V) lies 68 to 136 mV below the runs, so it holds.

Over the ranges the charge bound does not rule R1 out. At 4 units of CC, a 1 uA divider and all of B6 as C_VRM, it asks for a quarter of the tail that B2 leaves, and it rules R1 out only for 33 units of CC or more, at ss_hot and 3.6 V (the reach table above). R1 therefore stays in the target set. The runs of the schematic study outside the project, 2.109 to 2.138 V at ss_hot for tails of 2 to 200 uA at the starting sizes, suggest that the OTA's own response, not its current, holds the peak up, which this bound does not capture.

The last two columns of the table are the least current that GATE would need, at each design's own sizes, to meet R1 and R2. They are necessary figures and not sufficient ones. The first estimate of about 1 mA of pull-up for R1 rests on the time in which VOUT rises 150 mV, which we have not bounded.

## U3, no-load start-up peak

No bound stands against U3, because the known point meets it on the schematic at every corner and supply. `PYTHONPATH=src python3 studies/bounds/bounds.py startup --designs known_point known_point_no_cff` runs benches/startup.sp with rload 1T:

| Design | Corner | Peak at 2.4 and 3.6 V (V) |
|---|---|---|
| known point | tt | 1.9100 |
| known point | ss_cold | 1.8902 |
| known point | ss_hot | 1.9304 |
| known point | ff_hot | 1.9347 |
| known point, no CFF | tt | 1.9187 |
| known point, no CFF | ss_cold | 1.8996 |
| known point, no CFF | ss_hot | 1.9397 |
| known point, no CFF | ff_hot | 1.9431 |

The peak comes during the VIN ramp, before 48 us, where the ramps to 2.4 and 3.6 V are the same, so both supplies give the same figure. These are schematic runs, and the extracted known point is not run here.

## The rival

Within the search's ranges R2 needs a current on GATE that the OTA cannot carry inside B2, and R1 most likely needs a faster response than the OTA gives. Two changes of topology would meet them without static current. Their sizes below are estimates from the figures of this study, not runs. The pull-down study (`PYTHONPATH=src python3 studies/bounds/bounds.py pull_down`, commit 4f5094a) gives the drive of a 0.5 um nfet_g5v0d10v5 at a drain of 1.4 V: 22.8 uA/um with its gate at 1.2 V and 79.3 uA/um at 1.8 V at ss_hot (34.1 and 97.2 uA/um at ff_hot), and 24.5 and 83.4 uA/um at a drain of 1.95 V.

- **A fast path on GATE.** A detector senses dVOUT/dt through a small MIM and drives an NMOS pull-down on GATE when VOUT falls and a PMOS pull-up when it rises, with its inputs held at the rails by high-value resistors so that it draws nothing at rest. The charge bound puts the least pull-down current for R2 at 325 to 572 uA at the designs of this study, and the least pull-up for R1 at 41 to 58 uA. Sized for 1 mA each way, the NMOS is 13 to 44 um of 0.5 um device, depending on whether the detector drives its gate to 1.8 or 1.2 V. The PMOS is 100 to 200 um, because the sweep of the pass device gives a 0.5 um pfet_g5v0d10v5 only 5.1 to 10.3 uA/um at a Vsg of 1.2 to 1.4 V at ss_hot. With their guard rings the devices take about 400 to 700 um2, and the two detector capacitors one 30 x 30 um unit each, two slots of the MIM array (about 2000 um2 at its 31.48 um pitch). The whole is about 2400 to 2700 um2, 2% of the starting block's 129223 um2, at no static current. A class-AB detector biased at a few uA would also work, but that current must fit in B2 beside the divider and the tail, and the known point left 2.6 uA in the schematic study outside the project. This path meets R2 and R1.
- **An overshoot clamp on VOUT.** An NMOS from VOUT to VSS, switched on through a MIM by a rising VOUT, sinks the pass current until the loop has raised the gate. It must take up to 5 mA at 1.95 V, which is 60 um of device with its gate at 1.8 V and 204 um at 1.2 V, about 200 to 600 um2 with its ring, plus one detector unit (about 1000 um2), again at no static current. A clamp with a DC threshold would conduct a little at 1.8 V in every corner and take B2's budget. The clamp meets R1 only. It gives no current when VOUT falls, so it does nothing for R2, and it does not see the slow overshoot of a start-up at 20 us/V.

U3 needs neither, since the known point's sizes meet it. The fast path on GATE is the next step for R2. Its first run should be R2 at ss_hot, 3.6 V and 10 us, the worst point of every design here.

## Margins that the extraction flatters

Magic writes every MIM unit at its drawn size (`X0 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30`), so the devices carry no over-count. It sits in the C elements between the plates' nets, Cw26 from VOUT to gate (1479.59 fF) and Cw25 from VOUT to VSS (6819.77 fF) in the starting design's netlist. The mim study draws one unit alone with the layout's own drawer (met4 over the whole capm, via3 across it), labels its plates and extracts it with `signoff extract studies/bounds/mim_unit.toml mim_unit`. Magic writes the MIM device and 76.87 fF between the plates beside it. capm lies between met4 and met3 across the whole unit, so none of this is in silicon.

`signoff extract signoff/ldo18.toml ldo18_decap` at commit 12de13a gives the decap cell alone 1309.19 fF from GATE to VOUT and 6768.82 fF from VOUT to VSS, which are the 1.31 and 6.77 pF of doc/layout.rst, or 81.82 and 82.55 fF per unit. The 5 to 6 fF per unit beyond the lone unit is the met4 mesh over the met3 joins between units, where no capm shields it, so we keep it. The over-count is then 76.87 fF per unit. Against a unit of 1.818 pF at the nominal MIM corner it is 4.2%, and against 1.608 pF at ff_hot's low corner 4.8%.

`laddroopsizer.extraction` (src/laddroopsizer/extraction.py) writes a copy of the extracted netlist with that overlap taken off. It counts the MIM units between each array's plates (CC, C_VRM and CFF), refuses a count that differs from the design, a unit of any size other than 30 x 30 um, a garbled MIM or C line and a plate pair with no C element or more than one, and takes units x 76.87 fF off that element. An element smaller than its overlap is refused as well. The command runs one row on both netlists:

~~~
PYTHONPATH=src python3 -m laddroopsizer.extraction ROW CORNER --vdd VIN [--at NAME=VALUE ...] [--design FILE]
~~~

It reads the row's bench, figure and limit from signoff/ldo18.toml and its limits file, runs the bench through `laddroopsizer.benches` on build/extracted/ldo18.spice and on the copy, and judges the copy's figure as own:extraction:ROW:CORNER:VIN against signoff/pending. An unlisted miss and a listed pass end with exit status 1, as for every item of our own. tests/test_extraction.py holds the copy, the refusals and the command's argument check, and reads the real extracted netlist of the default design.

At B4 for the starting design, at ss_hot and 2.4 V, on build/extracted/ldo18.spice from `make extracted` at commit 916cf2a and with the command at commit 12de13a:

| Netlist | CC element (fF) | C_VRM element (fF) | B4_droop (mV) |
|---|---|---|---|
| as extracted | 1479.59 | 6819.77 | 199.395 |
| overlap removed | 249.67 | 516.43 | 200.267 |

The overlap is worth 0.87 mV of droop here, more than the 0.6 mV by which the starting design meets B4, so the row misses once the overlap is taken out. signoff/pending does not list own:extraction:B4_droop:ss_hot:2.4, and the command says so and exits with 1.

## Not run

- the droop and start-up benches on the extracted known points, and any bound at tt or ss_cold
- the fast path and the clamp, whose sizes above are estimates
- the charge bound over pass widths with other capacitances per um than the starting design's instance, and over a second MIM layer (cap_mim_m3_2), which the drawers do not use
- the over-count of a MIM unit of any size but 30 x 30 um, which the copy refuses
