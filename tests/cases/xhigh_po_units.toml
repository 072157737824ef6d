# One res_xhigh_po unit of each width the kit draws, for drc and lvs with --only; the GDS is written by
# tests/test_xhigh_po_units.py
kind = "analog"
kit = "sky130"

[library]
cells = ["xhigh_po_unit_0p35", "xhigh_po_unit_0p35_l0p51", "xhigh_po_unit_0p69", "xhigh_po_unit_1p41", "xhigh_po_unit_2p85", "xhigh_po_unit_5p73"]
layout = "build/xhigh_po_units/{cell}.gds"
schematic = "tests/cases/{cell}.spice"
