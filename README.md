# laddroopsizer

laddroopsizer sizes, draws and signs off a capless LDO that feeds the 1.8 V periphery of an embedded SRAM on sky130. The regulator is a five-transistor OTA (NMOS input pair, PMOS mirror), a pfet_g5v0d10v5 pass device, a res_xhigh_po divider and a cap_mim_m3_1 decap with a Miller capacitor CC from VOUT to the pass gate. The OTA's tail carries a fixed current from IBIAS and a copy of a fixed fraction of the load current (doc/tail_tracking.rst). The sizing starts from the closed-form power-noise model of Kim et al.

The sign-off judges every row of the specification but N1: B6 on the drawn top cell, and the others with ngspice on the extracted layout at every corner, both supplies and the 40-sample mismatch, through the bench decks in benches/. The drawn cells are judged by its DRC, LVS, extraction and LEF checks. N1 waits for the SRAM periphery slice, and the rows that the default design misses stand in signoff/pending with their figures. The default design is designs/crossings_probe.toml: the optimiser's result, designs/optimised.toml (doc/optimiser.rst), with the tail tracking, CC of 18 units and a fixed tail of 24 uA, a probe of the crossings study (studies/crossings/README.md). Its sign-off figures are the table under Sign-off of the default design in doc/benches.rst. Our own checks run in pytest: the model comparison on the schematic and on the extracted netlist, B4, which Magic's over-count of the MIM capacitance flatters, run again without it, and the rows kept from the crossings of process, temperature and passives that the four corners leave out (doc/benches.rst, Crossings).

One Python object (`laddroopsizer.block.Ldo`) holds a design. The SPICE views, the GDS and the LEF are written from it, so the views cannot drift apart. Named design points are TOML files in designs/, read into that object by `laddroopsizer.designs.read`.

| Port | Direction | Range |
|---|---|---|
| VIN | supply | 2.4 to 3.6 V from a stiff source, rising no faster than 20 us/V |
| VOUT | output | 1.746 to 1.854 V, 0 to 5 mA, with no capacitance beyond the block's own decap |
| VSENSE | input | top of the divider, tied to VOUT at the load |
| VREF | input | 1.2 V |
| IBIAS | input | 1 uA sunk into the block, 1.15 uA at most |
| VSS | ground | substrate and guard rings |

The rows hold under these conditions only. ``PYTHONPATH=src python3 studies/conditions/conditions.py`` at commit 7190350, on the extracted default design at the four corners and both supplies, shows what happens outside them:

- **VIN ramp.** A ramp of 10 us/V takes VOUT at no load to 1.954 to 2.047 V, above 1.95 V at every corner, and a 1 us ramp to 3.6 V takes it to 2.69 to 3.09 V.
- **VIN source.** The source may have 0.6 ohm and 1 nH in series with VIN at most. Above the loop's bandwidth VOUT follows VIN (S2), so the source's own drop under the 4.5 mA step adds to the droop, by 4.4 to 4.6 mV per ohm, and 1 nH adds 0.14 mV at ss_hot, 3.6 V. B4's least margin is at the crossing ss_hot_low, 3.6 V, where the crossings sweep at commit 108562a reads 197.03 mV from an ideal source (studies/crossings/README.md). The 2.83 mV left allow 0.6 ohm. With 1 ohm the droop there works out at about 201.6 mV, and B4 fails.
- **Load capacitance.** 100 pF more on VOUT takes P0 to 27.4 deg at ss_cold and 29.2 deg at ss_hot, and 1 nF takes B3 at 50 uA to 29.6 to 32.4 deg, below 45 deg at every corner.
- **IBIAS.** The fixed tail carries 24 times IBIAS, so Iq grows by 24.2 uA for each uA of IBIAS. B2 holds up to 1.15 uA (49.38 uA at ff_hot, 3.6 V), and 1.2 uA fails it (50.59 uA). A lower IBIAS was not run.
- **Light load.** B4 and the release figures hold from 0.5 mA. After a 5 mA to 0 A release VOUT first peaks (R1) and then falls to 1.33 to 1.63 V, below 1.746 V for 0.65 to 1.57 us with the load still at 0. A step from a load settled at 0 A to 5 mA droops 287 to 439 mV (see R2 in signoff/pending).

## Commands

On a fresh machine with the tools below:

    make        # installs the package, builds every view and runs the sign-off of the default design
    make test   # installs the package with its test extras, writes the extracted netlist, runs the tests and ends with signoff run signoff/ldo18.toml

`make views` copies freshly built SPICE, LEF and extraction Tcl views over the committed ones in views/ after a design change. The sign-off compares the committed views with a fresh build. `make views DESIGN=designs/known_point.toml` builds another design point instead of the default design.

Other commands, each from the repository's root:

| Command | Does |
|---|---|
| `make extract` | extracts the top cell with views/ldo18_extract.tcl into build/extract/ |
| `make extracted` | writes build/extracted/ldo18.spice with `signoff extract signoff/ldo18.toml ldo18`, the flat netlist that the sign-off simulates |
| `python3 -m laddroopsizer netlists --design FILE` | writes the SPICE views of a design point (`layouts --design FILE` its GDS, LEF and Tcl) |
| `python3 -m laddroopsizer compare` | compares the power-noise model with ngspice .ac on the schematic and on build/extracted/ldo18.spice at tt, ss_cold and ff_hot, at 5 mA and 50 uA, printing every point; `--design FILE` compares a design point's schematic |
| `python3 -m laddroopsizer screen [--design FILE] [--corners ...] [--vdd V]` | the optimiser's screen at each corner: the figure of each row that the search reads (B1, B2, B3, P0, B4, R1, R2, B5), then the loops, gate swings and Miller ratios behind them, from the model on one ngspice run of operating points |
| `python3 -m laddroopsizer droop` | the two-point droop estimate against a transient of the 0.5 to 5 mA step |
| `python3 -m laddroopsizer trends` | the trends of Kim et al. for the paper's circuit and ours, from the model and ngspice |
| `python3 -m laddroopsizer optimise --budget N --seed S [--start FILE ...] [--without-room] [--peer] [--runs FOLDER] [--write FILE]` | the smallest drawn block that meets the target set, judged by at most N bench runs on the schematic, with the model as a screen (or without it, `--peer`); doc/optimiser.rst |
| `python3 -m laddroopsizer.checks.guard_ring GDS CELL` | every gate and resistor body of a cell inside a closed p-tap ring on VSS; it is meant for the OTA and the divider, whose devices must be guarded, and the pass device and the decap are not held to it |
| `python3 perf/model_speed.py` | model sweeps per ngspice .ac on the schematic and on the extracted netlist, as ratios |

## Tools

The project needs the machine's `signoff` command, which is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which also holds every part of the specification that is not built yet.

It also needs Python 3.11, whose packages (numpy, scipy, sympy, gdstk and pytest) both commands install with pip, ngspice, Magic, Netgen and KLayout on the PATH, and the sky130A PDK under $PDK_ROOT. `python3 -m laddroopsizer tools` names any that are missing.

## Layout of the repository

| Folder | Holds |
|---|---|
| src/laddroopsizer/ | kit module, devices, block, netlist, layout, LEF, Magic extraction, model, own checks |
| signoff/ | sign-off configuration, the locked limits copy, the pending list |
| views/ | committed SPICE, LEF and extraction Tcl views, generated |
| designs/ | design points in TOML: the starting design, the known point of the schematic study with variants, the optimiser's first result and its probes, and the default |
| benches/ | ngspice decks of the specification's benches and of our own sign-off rows, which signoff runs on the extracted netlist |
| perf/ | scripts that measure the tool itself |
| studies/ | studies and run records with their decks and scripts |
| doc/ | design notes and the design review table |
| tests/ | pytest, with tests/cases/, tests/fixtures/ and tests/faults/ |
