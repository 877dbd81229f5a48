Design window
=============

``lauwin window STUDY`` sweeps two main variables of the LNA, marks where each row of the specification holds at each corner, and shades the window where every row of the study holds at every corner. It follows Section IV of "Design-Window Methodology for Inductorless Noise-Cancelling CMOS LNAs": one plot shows every limit as an isoline over the two variables, so we see what closes the window and how far each row is from moving.

For each corner and testbench the engine hands the grid to ``lauwin.spice.sweep``, which runs it on the schematic netlist with ngspice workers that load the models once (``doc/window_speed.rst``). Each figure comes back from the same ``lauwin.measure`` extractor that signoff's post scripts call. For every row of the limits file whose figure it has, the engine forms the signed distance to the limit (positive where the row holds), the row's mask and its isoline, the zero contour of the distance. The window is the AND of the study's rows, intersected over the corners. A point that failed holds for no row, and the report lists it with its log. An empty window is a valid answer, and the report's table of shares then shows which row closes it at which corner.

Study files
-----------

A study is a small TOML file next to the schematic. Paths are relative to it.

.. code-block:: toml

   limits = "../../signoff/lna.limits.toml"
   schematic = "lna.sch"
   netlist = "../../build/netlist/lna.spice"
   benches = ["op", "ac", "sparam", "noise", "saturation"]
   rows = ["s11", "gain", "nf", "f3db", "idd"]

   [x]
   param = "nf_cs"
   label = "W_CS"
   unit = "um"
   scale = 5
   from = 24
   to = 84
   steps = 31

   [[design]]
   name = "mcs_saturation"
   figure = "saturation.mcs_saturation_v"
   min = 0.1
   unit = "V"

``[y]`` is written like ``[x]``. A main variable is a finger count (``nf_cs``, ``nf_cg``, which stay whole numbers, with ``scale`` the finger width in um) or a bias current (``i_cs_bias``, ``i_cg_bias``). For the current axes we use ``scale = 8000``, the replica ratio in mA per ampere, so the axis reads the branch current that an ideal mirror would give. ``corners`` picks corners of the limits file (default all) and ``[scenario]`` sets parameters of ``lna.param`` at every point. ``rows`` names the rows that form the window and its score. It defaults to every binding row whose testbench the study runs, and an empty set is refused, because the AND of no rows would shade the whole grid. Design rows of the study's own are drawn dashed and never enter the window. The LNA's study draws V_DS - V_DSAT of ``Mcg`` and ``Mcs`` (at least 100 mV) and the bias-pin headroom rows of ``signoff/lna.toml`` that way. Every error in a study file is reported before anything runs.

``make window`` runs ``designs/lna/study.toml`` with as many workers as cores (``JOBS=N`` sets them) and writes one PNG per corner, one for the intersection, ``window.csv`` and ``report.txt`` to ``build/window/``. An interrupted sweep resumes from the points already run. A full window leaves about 1 GB of run folders under ``build/window/runs``. ``signoff run`` copies ``build/`` for every fault it plants, so remove those folders before a local sign-off. ``lauwin window STUDY --vary R_CG=350,400,450`` runs the window once for each value of one scenario variable (a parameter, or R_CG, R_CS or R_B in ohms, set through the resistor's length) and prints the window area and worst-row margin of each.

The LNA's window at the first cut
---------------------------------

``make window JOBS=6`` on the sources of commit 1704704, which added this page, with the first cut's sizes of ``lna.param`` (31 by 31 points, five corners, 24,025 runs, about 3 minutes with 6 workers) gave the window below. Its report is ``doc/study/lna_window_report.txt``, and the plots are ``doc/study/lna_window_all.png`` and ``doc/study/lna_window_ss_hot.png``, copied from ``build/window/``. The CSV (1.2 MB) is not committed.

.. image:: study/lna_window_all.png

The window holds 172 of 961 points, in the upper right of the grid, and NF at ss_hot closes it everywhere else. NF is also the tightest row at tt and ff_hot. S11 closes only the bottom of the grid, where W_CG is under about 50 um. Gain, f3db and idd hold over the whole grid at every corner, and so do both saturation rows and both headroom rows inside the window. The best point by the worst-row margin is the largest one, W_CS 420 um and W_CG 190 um, with 0.26 dB of NF to spare at ss_hot.

Note that this window is drawn on the schematic. Extraction with wire resistance adds about 2 dB of NF at the first cut's sizes (``doc/lna.rst``), so the window after layout is far smaller until the layout closure removes that loss. The window shift after extraction comes with the layout closure.

Moving R_CG
-----------

``lauwin window designs/lna/study_scenario.toml --vary R_CG=350,400,450`` runs an 11 by 11 grid at tt and ss_hot for three load values. Its table is ``doc/study/lna_vary_rcg.txt`` and its overlay ``doc/study/lna_vary_rcg.png``.

===========  =======  ==========  ==========================================
R_CG (ohm)   Points   Area (um²)  Worst-row margin
===========  =======  ==========  ==========================================
350          3        1,350       +0.050 dB, NF at ss_hot
400          24       10,800      +0.256 dB, NF at ss_hot
450          39       17,550      +0.413 dB, NF at ss_hot
===========  =======  ==========  ==========================================

A larger R_CG opens the window toward smaller devices, as eq. (9) suggests, because the load's own noise and the CS channel noise fall against the gain. The cost shows in the rows that the window study watches next, f3db and the output headroom.

Checks
------

``tests/test_window.py`` runs the engine on analytic fields with a known window (two straight limits, a band and a disc), just inside and just outside each limit, with failed points and with empty windows. ``tests/test_window_agreement.py`` runs a 7 by 7 window at tt and ss_hot and, for every isoline that crosses the grid, writes plain decks with their own ``meas`` lines (``tests/plain_decks.py``, which shares no code with the runner or the extractors) at the two grid points on either side of it. Each plain figure must match the window's figure and give the same verdict. Three isolines cross that grid, NF at tt and S11 and NF at ss_hot, and all six points agree to 0.0001 dB. A test also shows that one point gives the same figures with width axes, with current axes and in ``signoff sim --schematic``.
