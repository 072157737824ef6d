* one res_xhigh_po unit of w 0.35 um and l 2 um
.subckt xhigh_po_unit_0p35 A B VSS
XR1 A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2
.ends xhigh_po_unit_0p35
