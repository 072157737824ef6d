* Copy of views/ldo18_ota.spice (laddroopsizer.netlist) with a bias-good pull-up on GATE, edited for this study, not generated
.subckt ldo18_ota VIN VSS VFB VREF GATE IBIAS
XM1 D1 VFB TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=2
XM2 GATE VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=2
XM3 D1 D1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1
XM4 GATE D1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=2 nf=1
XMDN1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1
XMDN2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1
XMDP1 VIN VIN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1
XMDP2 VIN VIN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1

* BIAS-GOOD PULL-UP
* ENB is held high by the long PMOS stack and pulled low by the IBIAS mirror, so
* the pull-up on GATE conducts only while no bias current flows.
XMEN ENB IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1
XMEL_1 EL1 VSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XMEL_2 EL2 VSS EL1 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XMEL_3 EL3 VSS EL2 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XMEL_4 ENB VSS EL3 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XMIP PUG ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1
XMIN PUG ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1
XMPU GATE PUG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
.ends ldo18_ota
