* one res_xhigh_po unit of w 0.35 um and l 0.51 um, the shortest that the drawer allows
.subckt xhigh_po_unit_0p35_l0p51 A B VSS
XR1 A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=0.51
.ends xhigh_po_unit_0p35_l0p51
