Pull-down device of a fast path or clamp, drain current against gate voltage
.param vds=1.4 width=10

* One nfet_g5v0d10v5 of 0.5 um length with its body and source on VSS.
Vg g 0 0
Vd d 0 {vds}
Xpull d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={width} L=0.5 nf=1

.control
set wr_singlescale
set wr_vecnames
dc vg 0 2.4 0.01
wrdata sweep.txt i(vd)
.endc
.end
