Pass device alone, source-gate sweep at a fixed drain voltage
.param vds=0.6 width=1000 fingers=20

* One instance of the pass device with its body on the source, as in ldo18_pass.
Vs s 0 {vdd}
Vsg s g 0
Vd d 0 {vdd-vds}
Xpass d g s s sky130_fd_pr__pfet_g5v0d10v5 W={width} L=0.5 nf={fingers}

.control
set wr_singlescale
set wr_vecnames
dc vsg 0.05 1.4 0.001
wrdata sweep.txt i(vd)
.endc
.end
