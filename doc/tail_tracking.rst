Tail tracking
=============

The OTA's tail carries a fixed current, mirrored from IBIAS by MT, and a second current that follows the load. MS shares the pass device's source and gate, so it carries a fixed fraction of the pass device's current. That current flows into the diode MSD, and MSM copies it into TAIL beside MT. The five-transistor OTA itself is unchanged.

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - W x L (um)
     - Drain, gate, source, body
   * - MS
     - pfet_g5v0d10v5
     - 20 x 0.5, one finger
     - TRACK, GATE, VIN, VIN
   * - MSD
     - nfet_g5v0d10v5
     - 10 x 2, one finger
     - TRACK, TRACK, VSS, VSS
   * - MSM
     - nfet_g5v0d10v5
     - 10 x 2, one finger
     - TAIL, TRACK, VSS, VSS

MS has the pass device's length, and its finger lies in the same model bin as the pass device's 50 um fingers (W/nf from 20 to 1010 um at L 0.5 um), so that the two scale by width. The block refuses a sense device of another length. The layout is described in doc/layout.rst (OTA).

Why
---

B5 at 10 kHz is the loop gain there, which gm1/CC sets at 5 mA. The input pair's gm is lowest at 125 C and CC highest at the high cap corner, and with both together the classic block read 34.1 to 34.8 dB at every process (studies/crossings/README.md). A larger fixed tail or a smaller CC would raise gm1/CC at no load as well, where P0 and B2 had no room, and a smaller CC costs B4 too. The tracked current raises gm1 only where the load is. At 5 mA it doubles the tail, which gave 5 dB of B5 at sf_hot_high on the schematic, while at no load and at 50 uA it adds under 0.5 uA. That margin paid for two more units of CC (18, for B4) and a fixed tail 2 uA smaller (24 uA, for P0 and B2).

Tail current
------------

``PYTHONPATH=src python3 studies/crossings/tail_current.py`` at commit 108562a, on the default design's schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN (V)
     - MS at 0 A (uA)
     - Tail at 0 A (uA)
     - Tail at 50 uA (uA)
     - MS at 5 mA (uA)
     - Tail at 5 mA (uA)
   * - tt
     - 3.0
     - 0.122
     - 24.31
     - 24.63
     - 24.93
     - 46.90
   * - ss_cold
     - 2.4
     - 0.110
     - 25.51
     - 25.83
     - 25.48
     - 47.11
   * - ss_hot
     - 2.4
     - 0.117
     - 25.44
     - 25.75
     - 25.02
     - 48.34
   * - ff_hot
     - 3.6
     - 0.138
     - 23.48
     - 23.79
     - 24.94
     - 46.95
   * - sf_hot_high
     - 2.4
     - 0.107
     - 22.99
     - 23.32
     - 25.80
     - 47.48
   * - ff_hot_high
     - 2.4
     - 0.113
     - 23.46
     - 23.80
     - 26.58
     - 48.38

MS carries about 1/200 of the pass device's current, a little more than the 1/250 of the widths, because its drain sits further from its source than the pass device's. At no load the two branches draw about 0.24 uA, which the quiescent hand sum holds (doc/benches.rst, Quiescent current). At 5 mA they draw about 48 uA more from VIN, 1% of the load, which no row limits.

Model
-----

The model holds the branch as a current gm_track (v_in - v_gate) + gds_track v_in that TAIL sinks, with gm_track and gds_track MS's gm and gds times gm(MSM)/gm(MSD) from the operating point, and MSM's gds added to the tail's. Without it, ``python3 -m laddroopsizer compare --design designs/crossings_probe.toml`` at commit b490219 put the model's \|Z11\| 6.3 to 7.1 dB above ngspice's at low frequency at every corner, and its H_VDD 4.8 dB off at ss_cold, because the branch raises the loop gain at DC. A block without tracking takes both as zero, and its coefficients are unchanged.
