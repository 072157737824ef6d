* one res_xhigh_po unit of w 5.73 um and l 2 um
.subckt xhigh_po_unit_5p73 A B VSS
XR1 A B VSS sky130_fd_pr__res_xhigh_po w=5.73 l=2
.ends xhigh_po_unit_5p73
