Design review findings
======================

The plan, "lauwin architecture", was reviewed before design work, and again at each change to it. Each finding below names the test or run that covers it and whether that test exists yet in this repository. Severity is the review's.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 26 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - A bias replica fed from ``vdd`` through ``res_high_po`` spread the block current 1.68 to 1 over the corners (3.60 mA at ss_hot with NF 5.55 dB, 6.06 mA at ff_cold).
     - high
     - The bias currents enter at ``ibcg`` and ``ibcs``. Every testbench draws them from ``vdd``, so they count in ``idd_ma``.
     - ``signoff run signoff/lna.toml`` rows ``idd`` and ``nf`` at every corner, and the crossing study at plus and minus 10 % bias.
     - ``idd`` and ``nf`` yes (``nf`` is missed, see ``signoff/pending``); the crossing study yes on the schematic (``doc/study.rst``: ``tt_bias_low`` and ``tt_bias_high`` hold every row at every point where the crossings ran)
   * - 2
     - The current-axis window fed ideal currents to the replicas while sign-off ran the block's own bias.
     - high
     - Both axis modes sweep the same block and testbenches, the current axes through ``ibcs`` and ``ibcg``.
     - ``tests/test_window.py`` runs one point through the window engine with width axes and with current axes and compares ``idd_ma`` and ``nf_db`` with ``signoff sim signoff/lna.toml BENCH --corner ff_cold --schematic``.
     - yes
   * - 3
     - The W_CS-halved fault touched the schematic only, so only LVS could fail.
     - high
     - W_CS lives in ``designs/lna/lna.param``, read by the netlist and the layout. The patch halves ``Mcs`` but not ``Mbs``, with ``build = "make netlist layout"``.
     - The ``[[fault]]`` entry for ``spec:nf``.
     - no (the ``nf`` bench exists, but ``nf`` already fails on the clean design, so a fault entry could not turn it from passing to failing)
   * - 4
     - Dropping one cut of a wide ``res_high_po`` head leaves the resistor connected, so LVS passes.
     - medium
     - The patch removes every cut of one ``Rcg`` head.
     - The ``[[fault]]`` entry ``rcg_via_open`` in ``signoff/lna.toml`` (LVS).
     - yes
   * - 5
     - The oscillator's margin and amplitude rows conflict over the corners with a bias that tracks a resistor.
     - medium
     - The oscillator takes a bias-current input too.
     - The oscillator window at ss_hot and ff_cold.
     - no
   * - 6
     - The paper's scenario gave NF 6.68 dB at ss_hot.
     - high
     - The study moves R_CG above R_CS and watches f3db, IIP3, headroom and current.
     - The LNA window study at all five corners, and signoff's ``nf`` row.
     - the ``nf`` row yes (7.45 dB at ss_hot after extraction), the window study no
   * - 7
     - The two-tone bench gave a wrong IIP3 (1025 samples, no maximum step, short settling).
     - high
     - 10 ps maximum step, 400 ns settling, exactly 1024 samples, median floor, two levels with a slope check, a retry at -20 dBm.
     - ``tests/test_measure_twotone.py`` runs a cubic stand-in behind an RC through the twotone testbench itself and holds the 1024-sample record, the median floor, the slope limits, the move to -20 dBm for a product near the floor and, since commit 8cbf40f, the move to -40 and -35 dBm where the slope from -30 to -25 dBm is off (a stand-in with a seventh-order term is read at -40 dBm, and one with a fifth-order term alone is off slope at every level and must fail). The planted patches ``iip3_factor_two`` and ``iip3_1025_samples`` must be caught (``[[fault]]`` entries). Scratch runs of the twotone testbench under signoff's tt header on the extracted netlist of b42ee89's sources read 4.29, 4.26 and 4.17 dBm at -30, -25 and -20 dBm, with slopes of 3.01 and 3.02 dB/dB.
     - yes
   * - 8
     - The model's equations were used outside their assumptions (eq. 6 misprinted, eq. 9 drops R_B, eq. 7 holds only at an exact match).
     - medium
     - The model derives the CG term afresh, carries R_B, and is checked against noisy ideal netlists at gamma = 1.
     - ``tests/test_model.py`` at both scenarios: the exact form against the noisy ideal netlists in ``tests/cases/``, eq. (9) with R_B open, the error of eq. (9) with R_B, the CG channel share at eq. (7) and at the exact condition, and four planted netlist faults (also ``[[fault]]`` entries in ``signoff/lna.toml``).
     - yes
   * - 9
     - ``.lib ss`` alone is not sign-off's ss corner with high passives (S11 -11.6 against -10.6 dB at ss_hot).
     - medium
     - Corner headers are built the way signoff builds them. The margin spread comes from mismatch only.
     - ``tests/test_corners.py`` runs the ac testbench on the schematic at each of the five corners under ``lauwin.spice.corner_header`` and compares every figure with ``signoff sim signoff/lna.toml ac --corner C --schematic`` within 0.01 %. ``lauwin.montecarlo`` draws mismatch only unless ``--process`` is given, and ``tests/test_montecarlo.py`` compares three of its samples with ``signoff sim signoff/lna.toml ac --corner tt --schematic --samples 3``.
     - yes
   * - 10
     - Shifted layouts could not be extracted against one schematic.
     - medium
     - Each shift point gets its own netlist from the same parameter file.
     - ``make shift`` at two points in a test.
     - no
   * - 11
     - At ss_hot with 450 ohm loads ``Mcs`` sat at the edge of triode while every row read as a number.
     - medium
     - A study may add design rows, first V_DS - V_DSAT of ``Mcg`` and ``Mcs`` of at least 100 mV, drawn dashed.
     - ``designs/lna/study.toml`` draws V_DS - V_DSAT of ``Mcg`` and ``Mcs`` (testbench ``saturation.sp``, at least 100 mV) as dashed design rows, and ``tests/test_saturation.py`` checks the figures against the node voltages. ``tests/test_window.py`` shows that a design row never changes the window.
     - yes

Cases of the second review
--------------------------

These were found by reading the plan, and each was run where a part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - No.
     - Case
     - Result
     - Covered by
   * - 1
     - The ideal bias sources deliver full current at any voltage, so nothing limits how close ``ibcg`` sits to ``vdd``. The receiver's reference needs about 0.2 V.
     - It held for the plan. At the architecture's first values (commit 02d92f4) ``signoff sim signoff/lna.toml op --schematic`` gave ``vdd - V(ibcg)`` of 0.195 V at ss_cold and 0.190 V at ss_hot. The first cut lowers R_B to 400 ohm and widens ``Mcg`` to 80 um, which gives 0.370 V at ss_cold (commit eb759ef, same command). After extraction ``signoff run signoff/lna.toml`` gave 0.371 V at ss_cold (commit 750d2df).
     - The project's own rows ``ibcg_headroom`` and ``ibcs_headroom`` (at least 0.2 V) in ``signoff/lna.toml``, judged after extraction at every corner.
   * - 2
     - Every oscillator row is a stretch row, so a window formed from binding rows alone would shade the whole grid.
     - It holds for the plan. The window is not built yet, so the rule stands in the pending row ``lauwin:xo:window``: a study names the rows that form its window and its score (binding rows by default, all four stretch rows for the oscillator), and an empty set is rejected.
     - The oscillator window, not built yet.

Findings of the review of the layout change
-------------------------------------------

A later change to the plan added current-density sizing of wires and via stacks, extraction with wire resistance, a stand-in check for resistor heads and signoff's ngspice start-up settings. Its review found the three faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 26 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 12
     - One current for every wire of a net cannot be met inside the devices (0.75 mA asked of a 0.26 um drain strap, 17 cuts of a head that holds 5).
     - medium
     - Each segment is sized for the largest current it carries over the corners, times 1.5. Inside a device that is a strap's share of the finger current, outside it the branch or supply current. li1 and licon are stated as unrated.
     - ``make check`` runs ``python -m lauwin.layout.density`` on the built block with the branch currents of ``designs/lna/benches/currents.sp`` at every corner of ``signoff/lna.toml`` (ten since the cascode revision), judging each strap inside a device at I / nf at the two ends and 2 I / nf inside, and every wire and stack outside at its net's whole current. ``tests/test_layout_density.py`` has a case just past each layer's and cut's limit and the built block, and a swap of the ``Mcg`` and ``Mcs`` currents, which the replica-ratio comparison at tt refuses.
     - yes
   * - 13
     - The 90 C ratings were applied to the 125 C corners.
     - medium
     - The datasheet states that electromigration is sized for a 90 C junction and that the 125 C corners are performance corners.
     - The datasheet's assumptions table (pending row ``lauwin:views:datasheet``).
     - no
   * - 14
     - A worker's ``.spiceinit`` was not signoff's, and ngspice ignores the working folder's file once ``SPICE_USERINIT_DIR`` is set.
     - low
     - Every run folder gets signoff's settings, and ``SPICE_USERINIT_DIR`` points at it.
     - ``tests/test_spice.py`` shows that ``lauwin.spice.run`` writes the settings and that ngspice reads them (10 digits printed). ``tests/test_window.py`` (``test_one_point_in_both_axis_modes_and_in_signoff``) runs one point through the window engine and compares ``idd_ma`` and ``nf_db`` with ``signoff sim signoff/lna.toml BENCH --corner ff_cold --schematic``.
     - yes

Findings of the review of the closure plan
------------------------------------------

A third change to the plan put IIP3 into the window, set resistance budgets on the signal wiring, moved the window shift into the study, added the crossing list and put the layout closure before the study. Its review ran the project's testbenches on the schematic at the first window's best point (W_CS 420 um, W_CG 190 um) and found the five faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 26 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 15
     - The best schematic point reads 4.74 dB of NF at ss_hot, so the allowed 0.3 dB of layout penalty leaves an empty window at R_CG 400 ohm. The budget was set at tt and ss_hot only, while the first cut lost most at ff_hot (7.24 dB extracted against 5.03 dB).
     - high
     - The penalty is measured at all five corners, and the study moves the scenario until the schematic margin covers the penalty and the mismatch spread.
     - The layout closure's penalty table (``signoff run signoff/lna.toml`` against ``signoff sim signoff/lna.toml BENCH --corner C --schematic``), now at every corner of ``signoff/lna.toml`` (eight for the first cut and ten for the cascoded block, ``doc/lna.rst``), and the study's window after layout.
     - no (pending rows ``lauwin:study:lna-window`` and ``lauwin:layout:window-shift``)
   * - 16
     - The crossings missed ss transistors with low passives when hot, where the best point reads 5.13 dB of NF on the schematic.
     - high
     - Passives run against transistors in both senses, at both temperatures and both supplies.
     - The crossing runs of the study on the schematic (``doc/study.rst``, Crossings): ``ss_low_hot_lv`` misses NF at every point where they ran, 5.09 dB at the start of the study.
     - the schematic runs yes; the S11 crossings stay open (pending row ``lauwin:study:crossings``)
   * - 17
     - The crossings ran after the pick. The ff transistors with high passives at 125 C and 1.71 V read an S11 of -9.52 dB at the best point, which would void a pick made on the five corners alone.
     - high
     - The crossings run on the schematic at the start of the study, and a failing one becomes a study corner and a ``[[corner]]`` of ``signoff/lna.toml`` before any pick.
     - The study's report and its crossing table. ``lauwin.limits`` reads the corners and rows of ``signoff/lna.toml`` with what it includes, so a corner added there enters every study that names that file (``tests/test_limits.py``). The crossings ran before any pick of this study. ``ss_low_hot_lv``, ``ss_low_hot_hv`` and ``ff_low_hot_lv`` (NF) and, since the cascode revision, ``ff_high_hot_lv`` and ``ff_high_hot_hv`` (S11) are ``[[corner]]`` tables of ``signoff/lna.toml``, so every row is held after extraction there.
     - yes; after extraction NF fails at four crossings that are not corners (pending rows ``lna:spec:nf`` and ``lauwin:study:crossings``)
   * - 18
     - A 5 by 5 extracted grid around the candidate could not show the shift, because NF at ss_hot moves only about 0.026 dB a grid step there. With the twotone testbench at three levels on every point the grid would cost about 17 CPU-hours.
     - medium
     - A 7 by 7 extracted grid over the study's whole range gives each row's penalty, interpolated onto the fine grid, with the twotone testbench at one level and only at the ff corners. The pick and its neighbours are then extracted directly and must agree.
     - ``make shift`` and the study's agreement runs at the pick.
     - no (pending row ``lauwin:layout:window-shift``)
   * - 19
     - A fraction of the limit does not rank rows in dB. IIP3's 0 dBm stretch limit divides by zero, and a 7 dB margin on the -5 dBm row reads -1.4 of the limit in dBm and 0.2 in dBW.
     - medium
     - Rows are ranked against each other only in units of their Monte Carlo spread. Where no spread is known, the report gives each row's margin in its own unit and ranks nothing.
     - ``tests/test_window.py``: ``test_unlike_units_are_not_ranked_without_spreads`` (a dB, an mA and a dBm row, in both orders of rows and corners) and ``test_spreads_rank_rows_in_standard_deviations`` (two sets of spreads that rank opposite ways), with ``test_margin_unit`` for a dBm margin printed in dB. ``tests/test_margin.py`` holds the pick's score in units of spread.
     - yes

Findings of the review of the cascode revision
----------------------------------------------

A fourth change to the plan added cascodes on both stages with divider bias and a cascoded CS replica, a lower-level rerun in the twotone testbench, finger width as a study variable, a capacitance aim at ``x`` and a cheaper twotone testbench. Its review rebuilt the cascode probe's point with the kit's models and reproduced it (S11 -11.71 dB at ``ff_high_hot_lv``, least V_DS - V_DSAT 0.126 V at ``Mcg`` at ss_hot), and found the four faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 26 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 20
     - The ``Cin`` and ``Cc`` bottom plates sit on ``x``, or on nodes that are ``x`` at RF. With Magic's met3 coefficients the 35-unit ``Cin`` array is about 0.39 pF and a 16-unit ``Cc`` 0.12 pF, which take S11 at ``ff_high_hot_lv`` from -11.71 to -9.62 dB, so a 0.8 dB aim for the whole S11 penalty cannot be met by the floorplan.
     - high
     - The study's schematic runs carry each MIM array's plate capacitance, computed from its drawn area and edge, in the testbench outside the block. ``cin_n`` and ``cc_n`` are study variables, and the wiring aim of 0.8 dB stands beside the plates.
     - The cascode study's schematic runs (issue 22). At the first sizing, the extracted netlist of ``signoff run signoff/lna.toml`` (sources of commit 5479284) puts 525 fF from ``x`` to ``vss``. The plates make 509 fF of it by the coefficients, from the met3 of the built GDS (``Cin`` 390 fF, ``Cc`` 119 fF), so the estimate agrees with the extraction to 3 %. The S11 penalty there is 2.55 to 3.71 dB (``doc/lna.rst``, "Extraction penalty at the first sizing").
     - the check of the estimate yes; the plates in the study's testbenches no (pending rows ``lna:spec:s11`` and ``lauwin:study:lna-window``)
   * - 21
     - The probe kept 0.451 dB of NF, where the penalty plus three spreads is about 0.60 dB, and the plates alone add 0.14 dB, so the cascoded point would read about 5.07 dB after extraction.
     - high
     - The cascoded point is drawn and extracted at the start of the study, and each pass of moves is scored against the penalty measured on its own extracted candidate.
     - The first sizing was drawn and extracted before any study of the cascoded circuit. Its penalty table at all ten corners (``python -m lauwin.layout.penalty table``, ``doc/lna.rst``) gives 0.51 to 0.61 dB of NF and 2.55 to 3.71 dB of S11. It reads 5.32 dB of NF at ``ff_low_hot_lv`` and -9.68 dB of S11 at ``ff_high_hot_lv`` after extraction. The scoring of each pass against its own penalty belongs to the study of issue 22.
     - the first penalty table yes; the study's passes no (pending rows ``lna:spec:nf``, ``lna:spec:s11``, ``lauwin:study:lna-window``)
   * - 22
     - With a 16-unit ``Cc`` the bias network's time constant is about 315 ns, 420 ns of settling is within 0.04 dB of 1680 ns at -40 dBm while 210 ns is 0.23 dB off, and ten corners at two levels come to about 36 minutes on two cores.
     - medium
     - The saving comes from the transient itself, each change checked within 0.05 dB of today's testbench at two corners after extraction with the settling checked at -40 dBm, and the LNA's row is 33 minutes, set from a measured two-core run.
     - ``doc/window_speed.rst``, "Twotone bench on the cascoded block". The cascoded block's extracted netlist made one level take about 20 minutes a corner. The testbench now uses the KLU solver, which reads IIP3 within 1e-6 dB of the default solver at ff_cold and ss_hot after extraction, about four times faster. ``Rg`` is 5 kohm, so the bias settles with 79 ns. A record start of 200 to 350 ns was tried and refused, because the stand-in cubic then reads 0.099 dB off its intercept at -40 dBm. The two-core time of ``.ci/run`` at ten corners is in the closing note of issue 21.
     - yes for the solver and the settling; the LNA's sign-off time is over the 33 minute row (see the closing note)
   * - 23
     - With about 7 minutes of tests and build, 36 of LNA sign-off and 10 of oscillator, CI ends near 53 minutes.
     - low
     - As for finding 22, and the oscillator's row is 8 minutes.
     - The two-core times of ``.ci/run`` in each closing note.
     - yes, for the LNA alone
