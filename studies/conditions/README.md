# Conditions of use

`PYTHONPATH=src python3 studies/conditions/conditions.py [--runs FOLDER] [--jobs N]` runs edited copies of the benches on the extracted default design (`make extracted`) at the four corners and both supplies, 144 runs, and prints every figure. A run that fails is printed and makes the script exit with 1.

| Case | Bench | Edit | Figure |
|---|---|---|---|
| VIN ramp | startup | no load, ramp_end of 10 us/V and of 1 us | vout_peak |
| VIN source | droop | 1 uOhm, 0.5, 1 and 1.5 Ohm with 1 nH in series with VIN | droop_mv (B4) |
| Load capacitance | loop | 100 pF and 1 nF from VOUT to ground, at 0, 50 uA and 5 mA | pm_deg (P0, B3) |
| IBIAS | quiescent | IBIAS of 1, 1.1, 1.15 and 1.2 uA | iq_ua (B2) |
| Light load | droop | the load held at 0 for 60 us after the release | lowest VOUT from 1 us after the release, and the time below 1.746 V |
| Step from idle | droop | the step from a load settled at 0 A instead of 0.5 mA | droop_mv |

At commit 7190350 every run gave its figures. The least and greatest over the corners and supplies:

| Case | Figure |
|---|---|
| 10 us/V ramp | vout_peak 1.9536 (tt) to 2.0467 V (ss_cold) |
| 1 us ramp to 3.6 V | vout_peak 2.6896 (ss_cold) to 3.0854 V (ff_hot) |
| 1 uOhm, 1 nH | B4 132.36 to 195.02 mV, the sign-off's own figures within 0.15 mV |
| 0.5 Ohm, 1 nH | B4 134.64 to 197.22 mV |
| 1 Ohm, 1 nH | B4 136.85 to 199.42 mV |
| 1.5 Ohm, 1 nH | B4 139.03 to 201.62 mV, over 200 mV at ss_hot and ff_hot |
| 100 pF | P0 27.43 (ss_cold, 2.4 V) to 33.71 deg; B3 at 50 uA 63.43 to 64.95 deg |
| 1 nF | P0 12.75 to 14.87 deg; B3 at 50 uA 29.56 to 32.39 deg; B3 at 5 mA 87.42 to 89.22 deg |
| IBIAS 1.1 uA | B2 44.15 to 48.17 uA |
| IBIAS 1.15 uA | B2 45.37 to 49.38 uA |
| IBIAS 1.2 uA | B2 46.59 to 50.59 uA, over 50 uA at ff_hot, 2.4 and 3.6 V |
| light load | lowest VOUT after the release 1.3259 (ss_cold) to 1.6268 V, 0.65 to 1.57 us below 1.746 V |
| step from idle | droop 287.08 (ss_cold) to 439.10 mV (ss_hot) |
