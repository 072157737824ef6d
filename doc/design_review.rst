Design review
=============

Three readings of the plan raised the findings below, each with a failing case. The tables give each finding in a line and the run, test or pending row that covers it now. The figures and the history of each finding are in the note that the table names. The default design's sign-off figures are the table under Sign-off of the default design in doc/benches.rst.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Finding
     - Covered by
   * - 1
     - The decap does not set the droop, because the gate follows VOUT only through CC.
     - Row B4 on the extracted block (doc/benches.rst, Sign-off of the default design), and ``PYTHONPATH=src python3 studies/finding1/cc_decap.py`` at commit d66a08c, which runs the droop bench on the extracted block with CC and C_VRM at half and double at ss_hot and ff_hot: CC moves B4 6 to 32 times as much as C_VRM (studies/finding1/README.md).
   * - 2
     - B4 and B5 pull against each other at the hot corners.
     - Rows B4 and B5 on the extracted block, both met by the default design (doc/benches.rst, Sign-off of the default design). The trade is in studies/optimiser/README.md.
   * - 3
     - The block rings at no load while B1, B3 and B4 pass.
     - Row P0 from the loop bench at 0 A on the extracted block (doc/benches.rst, Loop).
   * - 4
     - A fast start-up peaks above 1.95 V and still settles inside 50 us.
     - Rows U1 and U2 from the start-up bench on the extracted block (doc/benches.rst, Start-up).
   * - 5
     - A release from 5 mA to 0 A peaks above 1.95 V and rings.
     - Row R1 on the extracted block, listed as ``ldo18:spec:R1_release_peak``. Its bound is in studies/bounds/README.md.
   * - 6
     - The loop probe cannot reach inside the extracted cell.
     - ``tests/test_block.py::test_top_netlist_reaches_vfb_only_through_the_divider``, tests/test_layout_top.py and ``tests/test_benches.py::test_loop_margin_of_schematic_and_extracted_agree`` (doc/benches.rst, Loop).
   * - 7
     - Halving the pass width does not fail B1 at 2.4 V.
     - The fault pass_w_halved_b1, listed as ``ldo18:faults:pass_w_halved_b1``, and pass_w_halved_b4, which B4 catches (doc/benches.rst, Faults).
   * - 8
     - Removing half the MIM array moves the droop too little for B4 to catch.
     - The fault half_mim_removed, which fails LVS, and half_mim_removed_b4, listed as ``ldo18:faults:half_mim_removed_b4`` (doc/benches.rst, Faults).
   * - 9
     - A magnitude-only model comparison cannot see a flipped m4.
     - The z11_phase items of the model comparison and the faults m4_sign and m4_sign_extracted (doc/model.rst, Sign checks).
   * - 10
     - The paper's IL is drawn out of VOUT, so the sign of Z11 is easily taken wrong.
     - Z11 as the voltage over a current injected into VOUT, held by the test_z11_sign tests (doc/model.rst, Sign checks).
   * - 11
     - CI runs past its budget on a precharge transient of separate access devices.
     - .ci/run prints every check's time. The slice is not built (``own:slice:*``).
   * - 12
     - A large OTA tail breaks B3 at 50 uA.
     - Row B3 on the extracted block, and ``PYTHONPATH=src python3 studies/optimiser/twice_tail.py`` (studies/optimiser/README.md, Twice the tail).
   * - 13
     - The optimiser's budget and droop estimate were wrong.
     - The counted budget in tests/test_optimise.py, and the final point alone signed off on its extracted block (doc/optimiser.rst).
   * - 14
     - The area numbers were off.
     - Row B6 on the drawn block (doc/layout.rst, Figures).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Finding
     - Covered by
   * - 1
     - A load that returns within microseconds of a release droops far more than a step from rest.
     - Row R2_return_droop of our own, listed as ``ldo18:spec:R2_return_droop``. Its bound is in studies/bounds/README.md, and the schematic runs in studies/second_review/README.md.
   * - 2
     - VIN rising before IBIAS lets VOUT follow VIN.
     - The bias pull-up in ldo18_ota, and the rows startup_no_bias_peak, startup_late_bias_peak and startup_late_bias_settle of our own (doc/benches.rst, Start-up).
   * - 3
     - The start-up overshoot was checked only with the 360 Ohm load.
     - Row U3_startup_no_load_peak of our own (doc/benches.rst, Start-up).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Finding
     - Covered by
   * - 15
     - R1 cannot be met by sizing.
     - The written bound in studies/bounds/README.md, which does not show R1 out of reach. R1 is listed as ``ldo18:spec:R1_release_peak``.
   * - 16
     - The optimiser has no feasible point while R2 and U3 stand against B4 and B2.
     - The ranking by rows met and then by area, in tests/test_optimise_core.py and tests/test_optimise.py, and the bound that shows R2 out of reach (studies/bounds/README.md).
   * - 17
     - The B4 fault entries would be caught only because the baseline fails B4, and literal patches stop applying after a resize.
     - Relative fault patches, and pass_w_halved_b4 and half_mim_removed_b4 on a default that meets B4 (doc/benches.rst, Faults).
   * - 18
     - Operating-point benches land in dead states without nodesets.
     - The vout_op rows of our own and ``PYTHONPATH=src python3 studies/benches/without_nodeset.py`` (doc/benches.rst, Operating points).
   * - 19
     - B5 cannot be met by trading CC against the tail alone, and the 20/2 pair is in moderate inversion.
     - Row B5 on the extracted block, with the pair widened (doc/benches.rst, Sign-off of the default design).

Crossings
---------

The sweep of the crossings of process, temperature and passives (studies/crossings/README.md) raised one finding.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Finding
     - Covered by
   * - C1
     - B5 missed 35 dB at every process with high passives at 125 C (34.11 dB at sf_hot_high), which the four corners never pair.
     - The tail tracking (doc/tail_tracking.rst), and the kept crossings own:crossings:* in tests/test_crossings.py.
