# OTA and divider cells at the edges of the optimiser's ranges, and OTAs with tail tracking at the edges of the
# drawer's, for drc and lvs with --only; the GDS and the schematics are written by tests/test_range_cells.py
kind = "analog"
kit = "sky130"

[library]
cells = ["ota0_ota", "ota1_ota", "ota2_ota", "ota3_ota", "ota4_ota", "ota5_ota", "ota6_ota", "ota7_ota", "ota8_ota", "ota9_ota", "ota10_ota", "ota11_ota", "ota12_ota", "ota13_ota", "divider0_divider", "divider1_divider", "divider2_divider", "divider3_divider", "divider4_divider", "divider5_divider", "divider6_divider", "divider7_divider", "divider8_divider", "divider9_divider"]
layout = "build/range_cells/{cell}.gds"
schematic = "build/range_cells/{cell}.spice"
