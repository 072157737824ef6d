Layout
======

Every cell is drawn by the generator from the one Ldo object, with our own gdstk primitives. Every layer number and drawing rule comes from the kit module, whose rule values are tested against the kit's own DRC decks and Magic's technology file. The drawers take any size of the optimiser's search, and the sections below describe the general arrangement first and the starting design's sizes after it.

Pass device
-----------

ldo18_pass holds the four pfet_g5v0d10v5 instances of the starting design (20 fingers of 50 um each, L 0.5 um) as one finger array in a shared nwell. An n-tap column stands between the instances and at each end, because Magic's latch-up rule wants every p diffusion within 15 um of an n-tap and taps at the ends of 50 um fingers would not reach the middle.

VIN and VOUT leave on 10 um met2 trunks at the two sides, fed by 21 alternating 2 um met2 stripes across the array. They are sized for 0.5 mA per um of met2 at the 5 mA load. GATE is a 1 um met2 bus along the top edge. The cell uses li, met1 and met2 only, so met3 and met4 stay free for the MIM decap above it.

OTA
---

ldo18_ota sits inside one p-tap guard ring on VSS.

- The input pair is placed in common centroid as blocks of A B B A between two dummies, D A B B A ... A B B A D, with one finger per diffusion (A is M1 on VFB, B is M2 on VREF), so both devices see the same edges. A pair of nf fingers a device has nf/2 blocks, so an odd nf is refused. The starting pair is one block of 10 um fingers.
- A p-tap column stands in the row between two blocks. Where columns stand, or where the ring leaves a pair finger more than 14 um from a tap, a p-tap strip runs under the pair with its met1 out to both sides of the ring, and the columns drop to it. Magic's LU.2 wants every n diffusion within 15 um of a p-tap, which the ring alone gives only to a short row. A finger that even the strip leaves out of reach (one block of fingers over 13.6 um tall under a wide mirror) is refused with a LayoutError that asks for more fingers. The starting design needs neither columns nor strip.
- The mirror is one diffusion of 2 nf fingers with a dummy at each end, in its own nwell closed by an n-tap ring on VIN. Its stripes alternate drain and VIN from a drain at the left, and the drains alternate M3 (D1) and M4 (GATE), so the two devices interleave and share one centroid for an even nf. M3's drains join the common gate strap on met1 and M4's drains a met2 run along their lower ends. The starting mirror is D M3 M4 D.
- The tail MT and the bias diode MB, of any finger count, are placed in a row below the pair, with MEN, the mirror of MB that senses the bias current, beside them.
- The pull-up that holds GATE at VIN until IBIAS flows shares the mirror's nwell: MPU and the inverter PMOS MIP beside the mirror, and the four 0.42 x 20 um loads MEL_1 to MEL_4 one per row above them, each on its own diffusion and joined on met2. The inverter NMOS MIN sits below the well.
- Where the design has tail tracking, its sense device MS lies turned along x in the mirror's well, above the mirror and left of the loads, or above the loads where it would widen the well beside them, so that a finger of 5 to 50 um does not make the well taller. The diode MSD and the mirror MSM stand left of MB in the tail row, MSM's drain on the TAIL run, and the tap strip then runs under the whole row, which tall tracking devices can make wider than the pair. TRACK leaves MS's lower stripe on met3, falls on a met2 riser left of the pair and reaches MSD's drain on met3 under the IBIAS wire.
- Verticals run on met2 and horizontals on met3. VSS is labelled on the ring's met1, VIN on met2 at the top edge, and VFB, IBIAS, VREF and GATE on met3 at the left and right edges.

Dummies have gate, source and drain on their body rail (VSS or VIN) and stand in the schematic too.

Divider
-------

ldo18_divider holds RF1 and RF2 as n and 2n res_xhigh_po units in one row of B A B blocks between two dummies, D B A B ... B A B D, with A an RF1 unit, B an RF2 unit and D a dummy, so both resistors share one centroid for any n. Any other ratio than 1:2 is refused, since VOUT = 1.2 V (1 + RF1/RF2) must be 1.8 V. Each dummy has both ends on the guard ring, and netgen drops it as a shorted device, so the schematic does not list the dummies. A p-tap ring on VSS closes round the row.

RF1 runs from VSENSE at the top of the first A unit through the A units in turn, so VFB is at the top of the last one for an even n and at its bottom for an odd one. RF2 goes on from VFB to the B unit beside it and back down the B units to the first dummy, which is VSS. Neighbours join on met1 at the heads' outer ends, and other units on met2 tracks over the heads, two on each side, kept clear of the port risers. VSENSE leaves on met2 at the top edge. VFB leaves on met2 from a top head, or on met3 from a via stack on a bottom head, rising over the next unit so that it crosses the met2 tracks and never lies over VSENSE's riser.

The starting divider has n = 2, six units of 0.35 x 1.3 um in the row D B A B B A B D.

Magic extracts each unit as sky130_fd_pr__res_xhigh_po_0p35 with l = 1.3 um, equal to the schematic. At tt one unit is 9.32 kOhm with 1 V across it, and the divider is 56.2 kOhm and draws 32.0 uA at 1.8 V. These figures come from ``studies/second_review/run studies/layout/divider_unit.sp tt`` at commit b3cc927. That is more than the 20 to 30 uA of the plan, whose 12 kOhm unit would need l = 1.665 um. The divider's total resistance is left to the optimiser.

The unit can be drawn at each of the five res_xhigh_po widths of the kit, 0.35, 0.69, 1.41, 2.85 and 5.73 um, which the kit module reads from the gencell defaults in sky130A.tcl. Any other width is refused. Each head carries as many 0.19 x 2.0 um licons as fit at the 0.51 um space of licon.2c, centred with at least 0.08 um of poly at the sides, and every licon has its own column of mcons under one met1 terminal. Note that licon.2c stands only in sky130A.lydrc, not in the sky130A_mr.drc deck that the sign-off runs, so that space is held by a test of the drawn geometry.

Magic extracts a unit of each width as the width's own subcircuit (sky130_fd_pr__res_xhigh_po_1p41, with l only), and the sign-off's LVS matches it against the generic sky130_fd_pr__res_xhigh_po with w and l. The schematic therefore keeps the generic name for every width. The met1 links between neighbouring units are kept within the heads, since at 5.73 um a link as tall as the head is wide would join a unit's two ends.

One unit of each width, 2 um long in its own p-tap ring, is signed off by tests/test_xhigh_po_units.py with ``signoff run tests/cases/xhigh_po_units.toml --only drc,lvs`` and ``signoff extract``. On commit b9c3d91 (``PYTHONPATH=src python3 -m pytest -s tests/test_xhigh_po_units.py``) every unit passed drc and lvs, and both runs together took 6.7 s:

.. list-table::
   :header-rows: 1

   * - Width (um)
     - Licons per head
     - Cell area (um2)
     - Extracted as
   * - 0.35
     - 1
     - 19.49
     - sky130_fd_pr__res_xhigh_po_0p35, l = 2
   * - 0.69
     - 1
     - 22.28
     - sky130_fd_pr__res_xhigh_po_0p69, l = 2
   * - 1.41
     - 2
     - 28.17
     - sky130_fd_pr__res_xhigh_po_1p41, l = 2
   * - 2.85
     - 4
     - 39.97
     - sky130_fd_pr__res_xhigh_po_2p85, l = 2
   * - 5.73
     - 8
     - 63.55
     - sky130_fd_pr__res_xhigh_po_5p73, l = 2

Decap
-----

In the starting design, ldo18_decap holds CC (16 units) and C_VRM (82 units) as one 10 x 10 array of 30 x 30 um cap_mim_m3_1 units on a 31.48 um pitch, 315.6 um square. CC takes two columns of eight at the lower left, so that the top cell can put it beside the pass device, and two slots at the upper right stay empty. A met4 mesh joins every top plate as VOUT. The bottom plates are joined on met3 within each array, as GATE under CC and VSS under C_VRM, and the two arrays keep the 1.2 um plate spacing apart. Each unit carries met4 over its whole top plate, with a full via3 array, so that the top-plate current does not run through capm.

For every other point the decap cell holds CC, C_VRM and the feed-forward capacitor CFF as one array of the row count that the top cell chooses (see Block). CFF takes the top row from the left, CC rises column by column from the lower left corner, and C_VRM fills the rest row by row. met4 joins the top plates of one net, VOUT over CC and C_VRM and VFB over CFF, and met3 the bottom plates of one array. An arrangement that splits an array, or leaves C_VRM no slot on the bottom row for its VSS tab, is refused, and the top cell tries another row count. A block without C_VRM draws CC and CFF alone, and its decap cell has no VSS pin.

CFF lies across RF1, from VSENSE to VFB, and is drawn in the decap cell, not in the divider. It is a MIM array of the same 30 x 30 um unit, so in the decap it takes slots of the one array at its pitch, while in the divider it would widen the guarded region by whole units. VFB is on its top plate, so that the bottom plate's capacitance to the substrate loads VSENSE, which VOUT drives, and not VFB. Its tabs leave the top edge of its first unit, VSENSE on met3 and VFB on met4. The cost is two met4 wires from the array to the divider, 4 um of height above the array. The model holds CFF with its whole transfer (doc/model.rst), and the model comparison still refuses RZ.

Note that Magic adds its met4-to-met3 overlap capacitance under each unit on top of the MIM device, although capm lies between the two plates. The extracted netlist therefore carries more capacitance between VOUT and GATE and between VOUT and VSS than the silicon will have, about 4.5% of CC and C_VRM. studies/bounds/README.md (Margins that the extraction flatters) gives the extraction of a lone unit and of the decap cell that measure it, and the extracted wiring of the top cell, with its run, closes this note. The extra part is Magic's met4-to-met3 area term, so it grows with the met4 drawn over each unit. An earlier trial with met4 over only a strip of the top plate was not kept, so its figure is not given here. We keep the full met4 and read the extracted CC and C_VRM as 4.5% high.

Block
-----

The top cell ldo18 places the pass device at the lower left, with its VIN trunk as the VIN pin on the left edge and its VOUT trunk running down to the VOUT pin on the bottom edge. The OTA and the divider sit together above it inside a second shared p-tap ring on VSS, so VFB is about 5 um of met3. VREF, IBIAS and VSENSE leave on met3 to the left edge, and VSS is a met2 pin on the bottom edge beside VOUT. VSENSE is never joined to VOUT inside the cell, because the loop probe sits between them one level up.

GATE and VSS run up a channel between the pass device and the decap, with VSS between GATE and the VOUT trunk, and GATE reaches CC's bottom plates and the pass device's gate bus. VOUT climbs to the decap's met4 top plates on a via stack. The decap is placed beside the rest, with CC next to the pass device. It does not cover the active devices, which leaves about 120 x 200 um empty above the OTA in the starting design.

``laddroopsizer.layout.floorplan`` places the subcells of the top cell from their drawn boxes and labelled ports, and draws nothing itself. It puts the pass device at the origin, the channel and the guarded OTA and divider above and beside it, and the decap beside the channel, and in the packed floorplan it picks the decap's row count. ``laddroopsizer.layout.draw`` draws the pass, OTA and divider cells once, then the decap with that row count, and the top cell references those same four cells, so that ``knobs.area`` reads the drawing that the sign-off measures. The GDS, LEF, Tcl and SPICE views of every design point in designs/ and of tests/cases/range_high.toml and range_low.toml were equal byte for byte before and after this change (commit daf0d70).

This is the channel floorplan, which the starting design keeps, so that its committed views do not change. Every other point uses the packed floorplan (``floorplan = "packed"``, the Ldo's default), which the optimiser's area objective wants:

- The pass device, the channel and the guarded region stand as in the channel floorplan, and the decap array beside them takes the row count that gives the smallest bounding box of the top cell. Every count that arranges the units is tried, so a small decap lies low beside the column of active cells and a large one grows as wide as it must.
- A divider taller than the room between the OTA's IBIAS and VFB wires stands on the IBIAS wire, and VFB and VSENSE climb over it, VFB turning down again beside the OTA. The channel floorplan refuses such a divider.
- Where the guarded region reaches further left than the pass device, VIN is pinned on the bottom edge and the OTA's VIN feed rises beside the region instead of through it.
- CFF's VSENSE and VFB rise above the array and cross the channel and the guarded region on met4, VSENSE above VFB, each dropping onto the met3 wire of its divider port.

Design points
-------------

Named design points are TOML files in designs/. ``designs/start.toml`` is the starting design (a test holds it equal to ``block.starting_design()``), ``designs/known_point.toml`` is the known point of the schematic study outside the project, and ``known_point_no_cff.toml`` and ``known_point_no_decap.toml`` are the same point without CFF (CC 14 units) and without C_VRM. ``optimised_without_room.toml`` is the search's first result, without room, and ``neighbour.toml`` and ``neighbour_2.toml`` are probes around it that studies/optimiser/neighbour.py made. ``designs/optimised.toml`` is ``neighbour_2.toml`` line for line: the search kept that probe when it was given as a start and wrote it under this name (doc/optimiser.rst, studies/optimiser/README.md). The block's default is ``designs/crossings_probe.toml``, which studies/crossings/probe.py wrote: ``optimised.toml`` with tail tracking in the OTA, CC of 18 units and a 24 uA fixed tail. tests/cases/range_low.toml and range_high.toml are the two corners of the ranges that the optimiser searches (pass mult 2 to 8, pair nf 2 to 16, mirror and tail nf 1 to 8, a divider of 1:2 to 4:8 units, CC 4 to 40, C_VRM 0 to 120 and CFF 0 to 10 units).

Each table of a file is one part of the Ldo object under its field name (pass_device, ota.input_pair, divider.upper, cc, c_vrm, cff), with the sizes as the part's own fields. ``laddroopsizer.designs.read`` refuses an unknown key, a missing size, a value of the wrong type and any size that the device checks refuse (a device outside the kit's model bins among them), each with a DesignError that names the file and the key. A part without a table (c_vrm, cff, rz) is left out of the block.

``python3 -m laddroopsizer netlists --design FILE`` and ``layouts --design FILE`` build a point, and ``make views DESIGN=FILE`` copies its views over views/. Without a design they build the starting design.

Guard rings
-----------

``python3 -m laddroopsizer.checks.guard_ring GDS CELL`` finds every gate (poly over diffusion) and every resistor body in a cell and passes a device only if it lies in the hole of a closed p-tap ring whose metal reaches the VSS label of the cell. It runs in the tests on the OTA and the divider, and a planted fault that deletes the OTA's ring must fail it.

Figures
-------

From ``make test`` on commit baf535c, whose ``signoff run signoff/ldo18.toml`` passed drc, lvs, pex and lef for all five cells and met B6:

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
     - Devices matched in LVS
   * - ldo18
     - 129223 (408.2 x 316.6 um)
     - 9957
     - 126
   * - ldo18_pass
     - 4535.5
     - 1461
     - 4 (80 fingers merged)
   * - ldo18_ota
     - 956.2
     - 97.8
     - 18
   * - ldo18_divider
     - 61.3
     - 6.7
     - 6
   * - ldo18_decap
     - 99603
     - 9388
     - 98

The extracted top cell carries 9048 fF of wiring on VOUT (6820 fF to VSS, 1480 fF to GATE, 749 fF to VIN) and 1909 fF on GATE (1480 fF to VOUT, 243 fF to VSS, 181 fF to VIN). Most of the VOUT to VSS and VOUT to GATE parts is Magic's met4-to-met3 overlap under the MIM units (see Decap). Of the pass cell's own wiring, 168 fF lies between GATE and VOUT and adds to CC in the Miller ratio k.

The OTA's width is set by the 20 um loads of the pull-up, which leave about 7 x 20 um empty beside the input pair.

Our own extraction, ``make extract`` with views/ldo18_extract.tcl, gives 9156 fF on VOUT and 1826 fF on GATE, against 9048 fF and 1909 fF from ``signoff extract signoff/ldo18.toml ldo18`` on the same GDS. Both were read with ``laddroopsizer.magic.net_capacitance`` from the netlists that tests/test_extract.py (which holds them within 10%) left in ``.ci/run`` on a clean clone at commit bf73821.

Sign-off of the design points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each design point was built in a copy of the worktree with ``make views DESIGN=FILE``, which makes it the copy's default, and judged there by ``signoff run signoff/ldo18.toml --only drc,lvs,lef``. The faults, the spec rows and the rebuilt views were not run on these points. Every run below passed drc, lvs and lef for all five cells. The seconds are the wall time of the sign-off run on the shared 8-core machine.

.. list-table::
   :header-rows: 1

   * - Point
     - ldo18.area_um2
     - Seconds
     - Commit
   * - designs/start.toml (no DESIGN), whose views equal the committed ones
     - 129223
     - 164
     - 77f9888
   * - designs/known_point.toml
     - 85002
     - 115
     - 07b3f1f
   * - designs/known_point_no_cff.toml (CC 14 units)
     - 78400
     - 109
     - 07b3f1f
   * - designs/known_point_no_decap.toml (no C_VRM)
     - 34708
     - 40
     - 07b3f1f
   * - tests/cases/range_low.toml
     - 11471
     - 16
     - 07b3f1f
   * - tests/cases/range_high.toml
     - 199450
     - 282
     - 07b3f1f

The known point with CFF is 6602 um2 larger than without it, for four more MIM units (five of CFF, one less of CC) and the 4 um of wiring above the array. Its decap is 4 rows of 17 units beside the column of active cells, and without C_VRM the 18 units of CC and CFF stand in 4 rows of 5. Note that the area alone lets a large array grow long: range_high is 4 rows of 43 units, a block of 1514 x 132 um. A limit on the aspect ratio can be added to the row choice if the periphery's floorplan asks for one.

tests/test_range_cells.py signs off nine OTA cells and ten divider cells at the edges of the ranges (pair nf 2 to 16, mirror and tail nf 1 to 8, dividers of 1:2 to 4:8 units at widths of 0.35 to 5.73 um) with ``signoff run tests/cases/range_cells.toml --only drc,lvs``, which took 18.7 s on commit 77f9888.

