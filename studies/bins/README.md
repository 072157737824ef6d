# Model bins of the thick-oxide MOSFETs

The benches load a copy of one process section of the combined model library (libs.tech/combined/sky130.lib.spice).
Every section that the benches can load (tt, sf, ff, ss, fs and their _mm twins) includes
continuous/models_fet.spice, and that file alone defines the MOSFET subcircuits that the kit module names. The
files that the sections include in turn (corners/tt.spice and the libs.ref files below it) define none of those
subcircuits. The bins are therefore the same at every process corner.

Each subcircuit holds one MOSFET whose model is a set of binned BSIM4 cards, each with lmin, lmax, wmin and wmax in
metres. The files set scale=1u, so the netlists give W and L in um.

| Device | Cards | L edges (um) | W edges (um) |
|---|---|---|---|
| nfet_g5v0d10v5 | nhv_model.1 to .56 | 0.5, 0.6, 0.8, 1, 2, 4, 8, 20.2 | 0.42, 0.75, 1, 3, 5, 7, 15, 20, 1010 |
| pfet_g5v0d10v5 | phv_model.1 to .49 | 0.5, 0.6, 0.8, 1, 2, 4, 8, 20.2 | 0.42, 0.75, 1, 3, 7, 15, 20, 1010 |
| nfet_01v8, pfet_01v8 | 48 each | 0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.2 | 0.42, 0.55, 1, 3, 5, 7, 1010 |

The bins tile the whole range with no gaps, so a thick-oxide device can be simulated from 0.5 um to just under
20.2 um in L and from 0.42 um to just under 1010 um in W/nf.

## How ngspice picks a bin

We ran one instance of each thick-oxide device at a DC operating point, in tt, ss and ff, on both sides of the outer
bin edges. The deck is bins.sp and the script is bins.py, both at commit 54c4eb0:

    PYTHONPATH=src python3 studies/bins/bins.py
    PYTHONPATH=src python3 studies/bins/bins.py --without-hsa --runs build/bins_without_hsa

The first command runs through benches.run, with the .spiceinit of spice.run (ngbehavior=hsa, as signoff also
sets). The second drops ngbehavior=hsa. Every case gave the same result in tt, ss and ff, and the same for both
devices except where noted.

| W (um) | L (um) | nf | W/nf (um) | Device checks | ngspice, hsa | ngspice, without hsa |
|---|---|---|---|---|---|---|
| 1009.995 | 0.5 | 1 | 1009.995 | pass | runs | runs |
| 1010 | 0.5 | 1 | 1010 | refuse | refused | runs |
| 1010.005 | 0.5 | 1 | 1010.005 | refuse | refused | refused |
| 2000 | 0.5 | 20 | 100 | pass | runs | refused |
| 20199.9 | 0.5 | 20 | 1009.995 | pass | runs | refused |
| 20200 | 0.5 | 20 | 1010 | refuse | refused | refused |
| 0.42 | 0.5 | 1 | 0.42 | pass | runs | runs |
| 0.415 | 0.5 | 1 | 0.415 | refuse | refused | refused |
| 0.84 | 0.5 | 2 | 0.42 | refuse | runs | nfet runs, pfet fails |
| 4.2 | 0.5 | 10 | 0.42 | refuse | refused | runs |
| 8.4 | 0.5 | 20 | 0.42 | refuse | refused | nfet runs, pfet fails |
| 8.5 | 0.5 | 20 | 0.425 | pass | runs | nfet runs, pfet fails |
| 1 | 20.195 | 1 | 1 | pass | runs | runs |
| 1 | 20.2 | 1 | 1 | refuse | refused | runs |
| 1 | 0.495 | 1 | 1 | refuse | refused | refused |

"Refused" is ngspice's "could not find a valid modelname". The pfet failures without hsa are operating points
that did not converge after a bin was found, so they say nothing about binning.

With hsa, ngspice picks the bin by W/nf and takes each bin as lmin <= L < lmax and wmin <= W/nf < wmax, so the
upper edges 1010 um and 20.2 um are outside. Without hsa it picks by the total W and takes both edges as inside.
The benches and signoff both run with hsa, so the device checks follow the first rule.

A finger exactly on the smallest edge (W/nf = 0.42 um) runs with nf = 1, but with nf > 1 ngspice's division can
land just below the edge: 0.84 um in 2 fingers runs, while 4.2 um in 10 and 8.4 um in 20 are refused. The device
checks refuse every such finger when nf > 1.

The pass device at W = 2000 um in 20 fingers runs with hsa (100 um a finger). The 'could not find a valid
modelname' reported for it arises only without hsa.

Not run here: the thin-oxide devices, L at the inner edges, and the sf and fs sections, whose models_fet.spice is
the same file.
