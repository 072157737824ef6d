# Crossings

The four corners of the specification pair each process with one temperature and one passive corner. The crossings are the rest of that grid: tt, ss, ff, sf and fs transistors, -40 and 125 C, and res and cap low, nominal and high together, 30 in all, each at VIN 2.4 and 3.6 V. A crossing is named PROCESS_TEMPERATURE_PASSIVES, so ss_cold_high is the corner ss_cold and ss_hot_nom is ss_hot.

`PYTHONPATH=src python3 studies/crossings/sweep.py [--netlist FILE] [--runs FOLDER] [--jobs N]` runs every row that has a bench, outside the mismatch rows, at every crossing and both supplies, with the row's own deck conditions, in 1140 runs. It prints the worst figure of each row and every miss, and writes every figure to FOLDER/figures.csv. A run that fails is printed and makes the script exit with 1. Rows without a VIN condition (the noise bench) run at both supplies here, where the corners run them at their own.

## The sweep on designs/optimised.toml

`PYTHONPATH=src python3 studies/crossings/sweep.py --netlist NETLIST --jobs 4` at commit 108562a, with NETLIST the extracted block of designs/optimised.toml (`make extracted` at commit a3b7b78). Every run gave its figures. At the crossings that are the corners (ss_cold_high, ss_hot_nom and ff_hot_low) the figures equal the sign-off's of the same netlist, for example B4 197.407 mV and B5 35.5157 dB at ss_hot, 3.6 and 2.4 V.

| Row | Worst | Where | Misses |
|---|---|---|---|
| B2_iq | 49.701 uA | fs_cold_low, 3.6 V | 0 of 60 |
| P0_pm_no_load | 34.667 deg | fs_cold_high, 2.4 V | 0 of 60 |
| B4_droop | 200.014 mV | ss_hot_low, 3.6 V | 1 of 60 |
| B5_psrr_10k | 34.108 dB | sf_hot_high, 2.4 V | 10 of 60 |
| U3_startup_no_load_peak | 2.0085 V | fs_cold_high, 2.4 and 3.6 V | 14 of 60 |
| R1_release_peak | 2.2217 V | ss_hot_high, 2.4 V | 60 of 60 |
| R2_return_droop | 1238.7 mV | sf_cold_high, 2.4 V, 3 us | 298 of 360 |

Every other row was met at every crossing. B5 missed at every process with high passives at 125 C, from 34.108 dB (sf) to 34.793 dB (fs, 3.6 V). It hardly depends on the process (0.3 dB over the five), falls by about 4.3 dB from -40 to 125 C and by about 0.95 dB for each step of the passives. The four corners never pair high passives with 125 C. U3 missed at fs_cold_high and at six crossings at 125 C with high or nominal passives. R1 and R2 miss at every corner, and they are listed as rows of the specification.

Each of the 25 misses of B5, B4 and U3 is kept as a row of our own, own:crossings:ROW:CROSSING:VIN, which tests/test_crossings.py runs on the extracted default design (crossings.KEPT).

## Attempts

B5 at 10 kHz is the loop gain there, and it follows 20 log10 of the 5 mA crossover over 10 kHz, which gm1/CC sets. The input pair's gm is lowest at 125 C, and CC is highest at the high cap corner. `bash studies/crossings/attempts.sh` at commit 108562a runs studies/crossings/probe.py on the schematic of designs/optimised.toml with one change at a time, at the points where the extracted sweep left the least margin. The schematic reads B5 0.28 to 0.49 dB higher, B4 2.2 mV lower and B2 0.8 uA higher than the extracted block at these points, so a probe must beat the limits by those amounts.

| Probe | B5 sf_hot_high 2.4 V (dB) | P0 fs_cold_high 2.4 V (deg) | B4 ss_hot_low 3.6 V (mV) | B2 fs_cold_low 3.6 V (uA) | U3 ss_cold_high (V) | R1 ss_hot_high 2.4 V (V) | R2 sf_cold_high 3 us (mV) |
|---|---|---|---|---|---|---|---|
| baseline | 34.388 | 34.065 | 197.857 | 50.496 | 1.9335 | 2.2238 | 1228.3 |
| pair 240/2 um in 16 fingers | 34.921 | 28.609 | 198.402 | 50.809 | 1.9602 | 2.2250 | 1234.7 |
| CFF 1 unit | 34.388 | 33.428 | 198.067 | 50.496 | 1.9455 | 2.2252 | 1235.3 |
| CFF 4 units | 34.389 | 28.130 | 197.731 | 50.496 | 1.9044 | 2.2220 | 1211.1 |
| C_VRM 18 units | 34.388 | 36.736 | 198.313 | 50.496 | 1.9859 | 2.2495 | 1175.1 |
| CC 14 units | 35.508 | 32.006 | 201.015 | 50.496 | 1.8935 | 2.2146 | 1169.9 |
| CC 15 units | 34.930 | 33.063 | 199.337 | 50.496 | 1.8988 | 2.2191 | 1217.6 |
| CC 17 units | 33.878 | 35.017 | 196.543 | 50.496 | 1.9824 | 2.2280 | 1218.3 |
| pass device 4 instances | 34.434 | 33.516 | 199.546 | 50.496 | 1.9214 | 2.2301 | 1223.6 |
| pass device 6 instances | 34.336 | 34.688 | 197.841 | 50.497 | 1.9388 | 2.2200 | 1236.8 |
| tail 28 uA | 34.947 | 31.239 | 197.675 | 52.620 | 1.9971 | 2.2319 | 1226.1 |
| tail 28 uA, divider 11% longer | 34.953 | 26.590 | 197.946 | 50.556 | 2.0563 | 2.2486 | 1216.8 |
| tail tracking 20/10/10 | 39.395 | 33.892 | 197.404 | 50.769 | 1.8773 | 2.2207 | 1228.3 |
| tail tracking, CC 18 units | 38.399 | 35.752 | 194.969 | 50.769 | 1.8838 | 2.2299 | 1202.2 |
| tail tracking, CC 18 units, tail 24 uA | 38.132 | 38.908 | 195.109 | 48.572 | 1.8843 | 2.2189 | 1198.0 |
| tail tracking, CC 18 units, tail 24 uA, MSM 8 um | 37.383 | 38.943 | 195.196 | 48.545 | 1.8869 | 2.2195 | 1197.6 |

Sizing alone finds no point. B5 needs about 1 dB more at sf_hot_high, with room for the extraction. A unit less of CC gives 0.55 dB for 1 deg of P0 and 1.5 mV of B4, and B4 was already at its limit at ss_hot_low. More tail current gives 0.28 dB for each uA, which B2 does not have at fs_cold_low, and taking that current from the divider costs P0 4.7 deg more. A wider pair gives 0.53 dB for 5.5 deg of P0. CFF and C_VRM move P0 and leave B5 alone, and each unit of C_VRM taken out gains P0 0.45 deg and costs U3 at ss_cold about 9 mV. The pass device's width trades B4 against P0 and leaves B5 alone.

The tail tracking (doc/tail_tracking.rst) raises gm1 where the load is, so B5 at 5 mA rises without the crossover at no load, which sets P0. Its 3 dB at sf_hot_high pays for two units more of CC, for B4, and 2 uA less of the fixed tail, for P0 and B2. The last two rows differ only in MSM's width. The chosen point is the row with a 1:1 copy, designs/crossings_probe.toml, which `PYTHONPATH=src python3 studies/crossings/probe.py --set ... --write designs/crossings_probe.toml` wrote (its first line holds the whole command).

## The sweep on designs/crossings_probe.toml

`PYTHONPATH=src python3 studies/crossings/sweep.py --jobs 4` at commit 108562a, on the extracted block of the default design (`make extracted`). Every run gave its figures, and every row but R1 and R2 was met at every crossing and supply. Against the sweep of designs/optimised.toml:

| Row | Worst | Where | Misses | Worst before |
|---|---|---|---|---|
| B2_iq | 47.995 uA | fs_cold_low, 3.6 V | 0 of 60 | 49.701 uA |
| P0_pm_no_load | 38.498 deg | fs_cold_high, 3.6 V | 0 of 60 | 34.667 deg |
| B4_droop | 197.03 mV | ss_hot_low, 3.6 V | 0 of 60 | 200.014 mV |
| B5_psrr_10k | 37.721 dB | ss_hot_high, 3.6 V | 0 of 60 | 34.108 dB |
| U3_startup_no_load_peak | 1.9431 V | fs_hot_high, 2.4 and 3.6 V | 0 of 60 | 2.0085 V |
| R1_release_peak | 2.2172 V | ss_hot_high, 3.6 V | 60 of 60 | 2.2217 V |
| R2_return_droop | 1193.7 mV | sf_cold_high, 2.4 V, 3 us | 270 of 360 | 1238.7 mV |
| S1_z11_peak, stretch | 1166.7 ohm | ss_hot_high, 3.6 V, 50 uA | 120 of 120 | 1177.4 ohm |
| S2_psrr_10meg, stretch | -0.206 dB | ss_hot_nom, 2.4 V | 60 of 60 | -0.211 dB |

B3 stays above 78 deg, U2 below 1.852 V and B1 inside 1.8003 to 1.8046 V. No listed figure worsened: R1 and R2 fell by 4.5 and 45 mV at their worst crossings, and S1 and S2 moved by under 1%.
