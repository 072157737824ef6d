# Finding 1: CC against the decap on the extracted block

On the extracted layout, CC sets the droop and the decap barely touches it, as finding 1 of the design review says. Halving CC from 16 to 8 units raises B4 by 19.3 to 21.3 mV and doubling it to 32 units lowers B4 by 10.4 to 11.7 mV. Halving C_VRM from 24 to 12 units raises B4 by 0.7 to 1.0 mV and doubling it to 48 units lowers B4 by 1.6 to 1.9 mV. CC therefore moves B4 20 to 32 times as much as C_VRM when each is halved, and 6 to 7 times as much when each is doubled. With CC at 8 units B4 misses its 200 mV limit at every point, and the other four designs meet it.

The droop follows the two-point estimate dVsg/k. The bench gives 0.936 to 0.986 of dVsg/k over all 20 points, so the estimate is 1 to 7% high. The estimate has no C_VRM term, and the bench moves by 82 to 89% of the estimate's own change when CC is halved or doubled. The release peak (R1, at most 1.95 V) misses in all five designs. Halving or doubling C_VRM moves it by 30 to 47 mV, and the same change of CC moves it by 3 to 42 mV the other way, since more CC raises the peak.

## Designs

Each variant is the default design (designs/optimised.toml) with one MIM array changed and everything else unchanged. Every unit is 30 x 30 um, and CFF stays at 2 units.

| Design | CC units | C_VRM units |
|---|---|---|
| default | 16 | 24 |
| CC 8 | 8 | 24 |
| CC 32 | 32 | 24 |
| C_VRM 12 | 16 | 12 |
| C_VRM 48 | 16 | 48 |

All five were drawn by the project's own drawers and extracted by `signoff extract`, which matched each layout to its own schematic. None was refused.

## Results

B4 droop in mV, benches/droop.sp on each extracted netlist (limit 200 mV):

| Design | ss_hot 2.4 V | ss_hot 3.6 V | ff_hot 2.4 V | ff_hot 3.6 V |
|---|---|---|---|---|
| default | 196.92 | 197.41 | 196.42 | 196.25 |
| CC 8 | 216.27 | 216.74 | 217.52 | 217.55 |
| CC 32 | 186.53 | 186.99 | 184.89 | 184.56 |
| C_VRM 12 | 197.91 | 198.39 | 197.26 | 196.93 |
| C_VRM 48 | 195.16 | 195.66 | 194.86 | 194.40 |

Highest VOUT after the 5 mA to 0 A release in V, from the same runs (R1, limit 1.95 V):

| Design | ss_hot 2.4 V | ss_hot 3.6 V | ff_hot 2.4 V | ff_hot 3.6 V |
|---|---|---|---|---|
| default | 2.1978 | 2.1999 | 2.1755 | 2.1780 |
| CC 8 | 2.1770 | 2.1801 | 2.1724 | 2.1747 |
| CC 32 | 2.2398 | 2.2397 | 2.1911 | 2.1935 |
| C_VRM 12 | 2.2414 | 2.2436 | 2.2058 | 2.2094 |
| C_VRM 48 | 2.1515 | 2.1534 | 2.1402 | 2.1415 |

B4 over the estimate dVsg/k, where dVsg is the source-gate swing of the pass device from 0.5 to 5 mA and k the Miller ratio, both from the schematic of the same design at the same corner and supply (laddroopsizer.model.droop):

| Design | k at ss_hot | k at ff_hot | B4 / (dVsg/k) |
|---|---|---|---|
| default | 0.8795 to 0.8809 | 0.8650 to 0.8664 | 0.950 to 0.980 |
| CC 8 | 0.7905 to 0.7925 | 0.7693 to 0.7712 | 0.936 to 0.968 |
| CC 32 | 0.9349 to 0.9357 | 0.9262 to 0.9270 | 0.958 to 0.986 |
| C_VRM 12 | as default | as default | 0.955 to 0.985 |
| C_VRM 48 | as default | as default | 0.943 to 0.972 |

dVsg is 179.8 and 177.4 mV at ss_hot (2.4 and 3.6 V) and 178.7 and 174.9 mV at ff_hot in every design. VOUT at the 0.5 mA operating point is 1.8019 V at 2.4 V and 1.8020 V at 3.6 V in every run.

The default design's 197.41 mV at ss_hot and 3.6 V equals B4 of `signoff run signoff/ldo18.toml` at commit 60477ae. Its netlist from this study is identical, by diff, to the one that `make layouts && signoff extract signoff/ldo18.toml ldo18` writes at commit d66a08c.

## Running

From the repository root, at commit d66a08c:

    PYTHONPATH=src python3 studies/finding1/cc_decap.py --runs build/finding1

The run took 1.5 minutes with two ngspice runs at once and exited with 0. For each design the script writes a folder under build/finding1/ that contains the design point file, the SPICE views, the GDS and a small sign-off configuration. That configuration names the folder's own GDS and views and includes signoff/ldo18.limits.toml. `signoff extract` runs from that folder and writes its netlist into the folder's build/extracted/. The script checks that this netlist holds exactly the MIM units of the design. The droop bench then runs at ss_hot and ff_hot with VIN at 2.4 and 3.6 V, and the two-point estimate runs on the schematic at the same four points. A design that the drawers refuse, that fails extraction or that fails a bench run is printed as FAILED with the reason, and the script then exits with 1.

Note that these figures include Magic's over-count of the MIM capacitance, as the sign-off reads them. They were not run again with the overlap taken out. tt, ss_cold, the other rows of the sign-off and the mismatch samples were not run for the variants.
