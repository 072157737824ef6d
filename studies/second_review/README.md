# Second review cases on the schematic

The block under test is ldo18 at its starting sizes, taken from the views that `python3 -m laddroopsizer netlists` writes (4 mm pass device, 30 pF of CC, 150 pF of decap, a divider of six res_xhigh_po units). It runs on the schematic with the kit's combined models, an ideal 1.2 V VREF and an ideal IBIAS sunk into the block from VIN. VSENSE is tied to VOUT on the testbench. The starting mirror gives a tail of twice IBIAS, so we raised IBIAS in the decks instead of editing the netlists:

- case 1 uses IBIAS = 10 uA, a 20 uA tail
- cases 2 and 3 use IBIAS = 6 uA, a 12 uA tail, whenever the bias is present
- the regulation and quiescent deck runs 1, 6 and 10 uA, and B2 is read at the nominal 1 uA, because the raised IBIAS is itself counted in the VIN current

Every figure below comes from ngspice 45 on the schematic, with the views of commit 95f0ec2, which do not hold the bias pull-up of case 2. Since then the pull-up is part of ldo18_ota, so a plain run of case 2 now gives the pull-up rows. The rows without the pull-up need the views of that commit (`git checkout 95f0ec2 -- views`), and fix/bias_pullup holds the OTA, edited for this study and not generated, that was compared with them. Nothing here was run on the extracted netlist.

The cases are held on the current design by rows of our own in signoff/ldo18.toml, which the start-up and load step benches run on the extracted block at every corner with the nominal 1 uA IBIAS (doc/benches.rst). Their figures differ from the ones below, which use raised IBIAS, and the misses are listed in signoff/pending.

## Running

The decks are plain ngspice decks with `{process}`, `{temp}`, `{vdd}` and `{passives}` left for the run script, which fills them from a corner name, writes the deck and a `.spiceinit` into its own folder and runs ngspice from the repository root. The corners are those of the specification, and ff_hot and ss_cold load the low and high res and cap parameters after the process section.

```
make -f studies/second_review/Makefile RUN_DIR=/tmp/second_review          # everything, about 13 min on one thread
make -f studies/second_review/Makefile case1                               # one group
VDD=3.6 studies/second_review/run studies/second_review/case3_noload_start.sp tt
FIX=studies/second_review/fix/bias_pullup studies/second_review/run studies/second_review/case2_late_bias.sp ff_hot
PARAMS="ibias=10u" studies/second_review/run studies/second_review/case3_noload_start.sp ss_hot
```

FIX names a folder whose netlists replace the views of the same name, and PARAMS overrides deck parameters. Each run takes 8 to 25 s. The transients have a fixed stop time and a maximum step of 5 ns (case 1) or 50 ns (cases 2 and 3).

| Deck | Runs |
|---|---|
| case1_return.sp | 5 mA released to 0 A and returned after 0.1, 0.3, 1, 2, 3 and 10 us, plus steps to 5 mA from rest at 0 A and at 0.5 mA |
| case2_late_bias.sp | VIN ramp at 20 us/V with IBIAS at 0 and VREF at 0 or 1.2 V, then IBIAS and VREF arriving 30 us after the ramp, 360 Ohm and no load |
| case3_noload_start.sp | VIN ramp at 20 us/V with VREF and IBIAS present, 360 Ohm and no load |
| regulation_quiescent.sp | VIN current at no load, and VOUT over a DC load sweep of 0 to 5 mA |

Note that the operating point is fragile in both directions. With a 5 mA current load it can land with VOUT below ground, and at no load without a nodeset on VOUT it converged to VOUT = 3.51 V with VIN at 3.0 V (tt). Case 1 therefore starts at 0 A with a nodeset and ramps the load to 5 mA before the release, and the regulation sweep starts from 0 A with the same nodeset.

## Case 1, load returning after a release

The effect is real but smaller than the case says. After a release to 0 A the gate is pushed above its no-load level, so a return of 5 mA about 2 us later droops 56 to 264 mV more than a step from rest. The worst return is at about 2 us and gives 438 to 559 mV, not the 0.9 V of the case.

| Conditions | Figure | Value | Limit | Verdict | Deck |
|---|---|---|---|---|---|
| tt, 3.0 V, return after 0.1, 0.3, 1, 2, 3, 10 us | droop | 42, 135, 408, 509, 320, 310 mV | 200 mV | fail from 1 us | case1_return.sp |
| ss_cold, 2.4 V, same returns | droop | 37, 120, 373, 528, 347, 262 mV | 200 mV | fail from 1 us | case1_return.sp |
| ss_hot, 2.4 V, same returns | droop | 39, 128, 392, 559, 456, 388 mV | 200 mV | fail from 1 us | case1_return.sp |
| ff_hot, 3.6 V, same returns | droop | 45, 141, 384, 438, 374, 376 mV | 200 mV | fail from 1 us | case1_return.sp |
| tt, ss_cold, ss_hot, ff_hot, step from rest at 0 A | droop | 312, 264, 392, 382 mV | 200 mV | fail | case1_return.sp |
| the same corners, step from 0.5 mA (B4 on the schematic) | droop | 158, 136, 195, 192 mV | 200 mV | pass | case1_return.sp |
| the same corners, 5 mA to 0 A | peak VOUT | 2.051, 2.015, 2.115, 2.109 V | 1.95 V (R1) | fail | case1_return.sp |
| ideal clamp, tt, same returns | droop | 42, 115, 186, 259, 298, 310 mV | 200 mV | fail from 2 us | case1_return.sp, fix/ideal_clamp |
| ideal clamp, ss_cold | droop | 37, 101, 162, 223, 255, 262 mV | 200 mV | fail from 2 us | case1_return.sp, fix/ideal_clamp |
| ideal clamp, ss_hot | droop | 39, 124, 201, 279, 334, 388 mV | 200 mV | fail from 1 us | case1_return.sp, fix/ideal_clamp |
| ideal clamp, ff_hot | droop | 45, 128, 213, 298, 349, 376 mV | 200 mV | fail from 1 us | case1_return.sp, fix/ideal_clamp |

The suggested clamp was tried as a behavioural element that holds GATE below VIN minus the no-load source-gate voltage of each corner (0.776, 0.996, 0.617 and 0.486 V), which is the best any clamp can do. It brings every return down to the step from rest, and no further. That step already fails 200 mV at every corner, because at 0 A the pass device carries only the divider current (about 32 uA) and must swing from there to 5 mA while the gate follows VOUT through CC alone. In weak inversion that swing cannot be below n Vt ln(156), about 0.22 V at 125 C with n = 1.3, so at the hot corners no sizing of this topology holds 200 mV from 0 A.

We recommend:

- no 200 mV row for returns from 0 A until the specification says whether the periphery steps from 0 A at all, since B4 starts at 0.5 mA
- if it does, the row needs a minimum current in the pass device (hundreds of uA, which B2 does not allow) or the buffered variant of the plan
- a return row measured against the step from rest, if the extra droop after a release is to be bounded, with the clamp built as a replica of the pass device
- R1 fails at every corner with a 20 uA tail, 2.015 to 2.115 V, which the optimiser must take up

## Case 2, VIN before the bias current

The failure is real when the ramp ends at 3.0 V or above. VOUT rises above 1.95 V at no load from 3.0 V and at both loads from 3.6 V, and stays below it when the ramp ends at 2.4 V. With no tail current nothing drives GATE, CC holds it near VOUT and the pass device follows VIN. VREF at 1.2 V instead of 0 V moves every figure by less than 5 mV, so the table gives VREF = 0.

| Conditions | Figure | Value | Limit | Verdict | Deck |
|---|---|---|---|---|---|
| tt, ramp to 3.0 V, 360 Ohm | peak VOUT, VOUT at the end of the ramp | 1.832 V, 1.832 V | 1.95 V | pass | case2_late_bias.sp |
| tt, ramp to 3.0 V, no load | peak, end of ramp | 2.141 V, 2.132 V | 1.95 V | fail | case2_late_bias.sp |
| tt, ramp to 3.6 V, 360 Ohm | peak, end of ramp | 2.405 V, 2.405 V | 1.95 V | fail | case2_late_bias.sp |
| tt, ramp to 3.6 V, no load | peak, end of ramp | 2.728 V, 2.721 V | 1.95 V | fail | case2_late_bias.sp |
| ff_hot, ramp to 3.6 V, 360 Ohm | peak, end of ramp | 2.598 V, 2.598 V | 1.95 V | fail | case2_late_bias.sp |
| ff_hot, ramp to 3.6 V, no load | peak, end of ramp | 2.993 V, 2.987 V | 1.95 V | fail | case2_late_bias.sp |
| ss_hot, ramp to 2.4 V, 360 Ohm and no load | peak | 1.366 V, 1.737 V | 1.95 V | pass | case2_late_bias.sp |
| ss_cold, ramp to 2.4 V, 360 Ohm and no load | peak | 1.111 V, 1.355 V | 1.95 V | pass | case2_late_bias.sp |
| pull-up, every corner and tt at 3.6 V, no bias, 360 Ohm | peak VOUT | 0.11 to 0.21 V | 1.95 V | pass | case2_late_bias.sp, fix/bias_pullup |
| pull-up, the same, no load | peak VOUT | 0.35 to 0.49 V | 1.95 V | pass | case2_late_bias.sp, fix/bias_pullup |
| pull-up, IBIAS and VREF arriving 30 us after the ramp, 360 Ohm and no load | peak VOUT | 1.801 to 1.808 V | 1.95 V | pass | case2_late_bias.sp, fix/bias_pullup |
| pull-up, late bias, no load | settling after the bias arrives | 6.8 to 11.0 us | 50 us | pass | case2_late_bias.sp, fix/bias_pullup |

The fix is a PMOS pull-up on GATE that conducts only while no bias current flows. A mirror of MB pulls the enable node ENB low once IBIAS flows, and a long PMOS stack holds it high otherwise. An inverter turns ENB into PUG, the gate of the pull-up. It goes into ldo18_ota with new inner nets (ENB, PUG and the stack nodes EL1 to EL3) and no new pin.

| Device | Kit device | W x L (um) | Drain | Gate | Source | Bulk |
|---|---|---|---|---|---|---|
| MEN | nfet_g5v0d10v5 | 5 x 2 | ENB | IBIAS | VSS | VSS |
| MEL_1 | pfet_g5v0d10v5 | 0.42 x 20 | EL1 | VSS | VIN | VIN |
| MEL_2 | pfet_g5v0d10v5 | 0.42 x 20 | EL2 | VSS | EL1 | VIN |
| MEL_3 | pfet_g5v0d10v5 | 0.42 x 20 | EL3 | VSS | EL2 | VIN |
| MEL_4 | pfet_g5v0d10v5 | 0.42 x 20 | ENB | VSS | EL3 | VIN |
| MIP | pfet_g5v0d10v5 | 1 x 1 | PUG | ENB | VIN | VIN |
| MIN | nfet_g5v0d10v5 | 1 x 1 | PUG | ENB | VSS | VSS |
| MPU | pfet_g5v0d10v5 | 2 x 0.5 | GATE | PUG | VIN | VIN |

MEN is twice MB, so it sinks 2 uA at the nominal IBIAS. The stack must stay below that at every corner. In single-device runs in the scratch folder, one 0.42 x 20 um device passed 2.8 uA at ff, -40 C and 3.6 V, and four in series passed 0.68 uA there and 0.12 uA at ss, 125 C and 2.4 V. The stack is built from 20 um devices because the kit's 5 V PMOS has no model bin at L = 50 um. If the optimiser changes MB, MEN keeps twice its W/L.

The pull-up left every other figure of this study unchanged. Case 3 peaks moved by less than 0.1 mV, the case 1 droops at ss_hot by less than 0.02 mV, and VOUT over 0 to 5 mA by less than 10 uV.

| Corner | VIN (V) | Iq at IBIAS 1 uA, starting sizes (uA) | Iq with the pull-up (uA) | VOUT, 0 to 5 mA, with the pull-up (V) |
|---|---|---|---|---|
| tt | 2.4 | 35.03 | 35.19 | 1.7999 to 1.8018 |
| tt | 3.6 | 35.03 | 35.52 | 1.8001 to 1.8018 |
| ss_cold | 2.4 | 30.90 | 31.06 | 1.7999 to 1.8015 |
| ss_cold | 3.6 | 30.90 | 31.44 | 1.8001 to 1.8016 |
| ss_hot | 2.4 | 35.27 | 35.39 | 1.8000 to 1.8030 |
| ss_hot | 3.6 | 35.27 | 35.62 | 1.8002 to 1.8031 |
| ff_hot | 2.4 | 40.85 | 41.00 | 1.8001 to 1.8031 |
| ff_hot | 3.6 | 40.85 | 41.28 | 1.8003 to 1.8032 |

The pull-up costs 0.12 to 0.54 uA and keeps B1 and B2. These come from regulation_quiescent.sp with and without fix/bias_pullup. With IBIAS at 6 and 10 uA the VIN current is 44 to 66 uA, mostly the raised bias and tail. Note that the divider alone draws about 32 uA at tt, so a 20 uA tail from a 1 uA IBIAS would put B2 near or above 50 uA.

The pull-up is now in the OTA. We also recommend adding two start-up runs to the start-up bench, both with the U2 limit: the VIN ramp to 3.6 V with IBIAS at 0, and the same ramp with IBIAS and VREF arriving after it, each at 360 Ohm and at no load.

## Case 3, start-up at no load

The failure is real at every corner, and larger than the case expected. The peak comes where the OTA leaves dropout, near VIN = 2.0 V and 40 us into the ramp. At that point GATE sits near the tail node and must climb by about 0.8 V of source-gate voltage through CC before the pass device lets go, and at no load nothing else pulls VOUT down. A 360 Ohm load draws the overshoot away and passes.

| Conditions | Figure | Value | Limit | Verdict | Deck |
|---|---|---|---|---|---|
| tt, 3.0 V, 360 Ohm | peak VOUT | 1.914 V | 1.95 V | pass | case3_noload_start.sp |
| tt, 3.0 V, no load | peak VOUT | 1.997 V | 1.95 V | fail | case3_noload_start.sp |
| ss_cold, 2.4 V, 360 Ohm | peak VOUT | 1.898 V | 1.95 V | pass | case3_noload_start.sp |
| ss_cold, 2.4 V, no load | peak VOUT | 1.975 V | 1.95 V | fail | case3_noload_start.sp |
| ss_hot, 2.4 V, 360 Ohm | peak VOUT | 1.933 V | 1.95 V | pass | case3_noload_start.sp |
| ss_hot, 2.4 V, no load | peak VOUT | 2.036 V | 1.95 V | fail | case3_noload_start.sp |
| ff_hot, 3.6 V, 360 Ohm | peak VOUT | 1.935 V | 1.95 V | pass | case3_noload_start.sp |
| ff_hot, 3.6 V, no load | peak VOUT | 2.029 V | 1.95 V | fail | case3_noload_start.sp |
| tt at 2.4 and 3.6 V, ss_hot at 3.6 V, ff_hot at 2.4 V | peak VOUT | equal to the rows above within 0.1 mV | 1.95 V | as above | case3_noload_start.sp |
| every run above | settling after the end of the ramp | 0 us, inside 1.746 to 1.854 V before the ramp ends | 50 us | pass | case3_noload_start.sp |

The suggested fix is a change to the benches, and we agree with it. The no-load start-up must run at every corner. Because the peak comes before any ramp ends, both supplies give the same peak, so U2 needs only one supply per corner. We kept both for U1.

No change to the circuit was found that passes. The tail and CC move the peak in the expected direction, and halving CC breaks B4:

| Conditions | Peak VOUT at no load, tt, ss_hot, ff_hot (V) | Droop 0.5 to 5 mA, ss_hot, ff_hot (mV) | Deck |
|---|---|---|---|
| 12 uA tail, CC 30 pF | 1.997, 2.036, 2.029 | not run | case3_noload_start.sp |
| 20 uA tail, CC 30 pF | 1.976, 2.018, 2.001 | 195, 192 | case3_noload_start.sp with PARAMS, case1_return.sp |
| 12 uA tail, CC 15 pF | 1.943, 1.972, 1.968 | not run | case3_noload_start.sp, fix/cc_half |
| 20 uA tail, CC 15 pF | 1.931, 1.963, 1.951 | 210, 208 | case3_noload_start.sp with PARAMS, case1_return.sp, fix/cc_half |

Two further circuits were tried in the scratch folder and are not kept here:

- an RC low-pass on VREF inside the block does nothing on this testbench, because VREF is a DC source and the capacitor is already charged at the operating point
- an NMOS on VOUT driven by a copy of the OTA's diode current against an IBIAS mirror brought the no-load peak to 1.91 V in one sizing, but that sizing also had a second DC state drawing 17 mA at IBIAS 1 uA, and a sizing with a defined threshold fired too late to help

We recommend adding the no-load start-up rows now, where they fail, and giving the optimiser the no-load start-up peak as a constraint beside B4. If CC and the tail cannot meet both, an overshoot helper of the second kind needs its threshold designed and its loop checked, or the buffered variant takes this row too.

## Not run

- anything on the extracted netlist
- the loop, PSRR and noise benches (B3, P0, B5) with the pull-up or with CC at 15 pF
- mismatch samples, and the sf and fs corners
- a transistor-level gate clamp for case 1, since the ideal clamp already fails the suggested limit
- the case 1 returns with IBIAS at the nominal 1 uA, because the case names a 20 uA tail
