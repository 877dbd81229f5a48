Design window
=============

``lauwin window STUDY`` sweeps two main variables of the LNA, marks where each row of the specification holds at each corner, and shades the window where every row of the study holds at every corner. It follows Section IV of "Design-Window Methodology for Inductorless Noise-Cancelling CMOS LNAs": one plot shows every limit as an isoline over the two variables, so we see what closes the window and how far each row is from moving.

For each corner and testbench the engine hands the grid to ``lauwin.spice.sweep``, which runs it on the schematic netlist with ngspice workers that load the models once (``doc/window_speed.rst``). Each figure comes back from the same ``lauwin.measure`` extractor that signoff's post scripts call. For every row of the limits file whose figure it has, the engine forms the signed distance to the limit (positive where the row holds), the row's mask and its isoline, the zero contour of the distance. The window is the AND of the study's rows, intersected over the corners. A run that failed voids the rows of its own testbench at that point and keeps the point out of the window, and the report lists it with its log. Logs are named relative to the folder that holds the report, such as ``runs/twotone-ss_cold/points/<hash>/point.log``, or ``../runs/...`` for the window of one ``--vary`` value or one step of ``lauwin moves``, so a report reads the same wherever the run was made. The other rows keep their figures there, so one testbench's failure does not change another row's share of the grid. An empty window is a valid answer, and the report's table of shares then shows which row closes it at which corner.

Study files
-----------

A study is a small TOML file next to the schematic. Paths are relative to it.

.. code-block:: toml

   limits = "../../signoff/lna.toml"
   schematic = "lna.sch"
   netlist = "../../build/netlist/lna.spice"
   benches = ["op", "ac", "sparam", "noise", "twotone", "saturation"]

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

``[y]`` is written like ``[x]``. A main variable is a finger count (``nf_cs``, ``nf_cg``, which stay whole numbers, with ``scale`` the finger width in um) or a bias current (``i_cs_bias``, ``i_cg_bias``). A current axis reads the branch current at tt as the replica ratio gives it: ``scale`` is N times the unit's count per ampere (N × 1000 for mA, N × 10^6 for uA), with N = ``nf_cg / nf_bg`` for ``i_cg_bias`` and ``nf_cs / nf_bs`` for ``i_cs_bias``, taken from the scenario or from ``lna.param`` (8 in both branches of ``lna.param``, so ``scale = 8000`` in mA). The study refuses any other scale, a unit that is not a current, and a current axis whose branch width the other axis sweeps, because N and the branch current would then change along the grid. The label is the ideal mirror's current. The drawn branch does not follow it exactly: ``Rbr`` stays at the replica ratio of ``lna.param`` when a scenario widens ``Mcg``, and ``Mcs`` sits at another V_DS than its replica. ``limits`` is the locked limits file or a signoff configuration such as ``signoff/lna.toml``, whose ``include`` is followed and whose own ``[[spec]]`` rows join the specification's. ``corners`` picks corners of it (default all) and ``[scenario]`` sets parameters of ``lna.param``, or resistors in ohms, at every point (below). ``rows`` names the rows that form the window. It defaults to every binding row (neither a stretch row nor one judged over mismatch samples) whose testbench the study runs, and an empty set is refused, because the AND of no rows would shade the whole grid. A binding row that the study leaves out, by ``rows`` or because it runs no testbench for it, is named in the report, because the window can then hold points where that row fails. The rows judged over mismatch samples (``nf_mismatch``, ``gain_mismatch``) belong to the Monte Carlo, and the report says so. Design rows of the study's own are drawn dashed and never enter the window. The LNA's study draws V_DS - V_DSAT of ``Mcg`` and ``Mcs`` (at least 100 mV) that way. Its window rows are the eight binding rows of ``signoff/lna.toml``: S11, gain, NF, IIP3, f3db, idd and the two bias-pin headroom rows. Every error in a study file is reported before anything runs.

``make window`` runs ``designs/lna/study.toml`` with as many workers as cores (``JOBS=N`` sets them) and writes one PNG per corner, one for the intersection, ``window.csv`` and ``report.txt`` to ``build/window/``, or to the folder that ``--out`` names. A full window leaves about 1 GB of run folders under ``build/window/runs``. ``signoff run`` copies ``build/`` for every fault it plants, so remove those folders before a local sign-off.

Before anything runs, the netlist is checked against its sources. ``make netlist`` writes the values of ``lna.param`` into ``build/netlist/lna.spice`` as ``.param`` lines after a ``* from`` line, and a netlist whose values differ from those of ``lna.param``, or which is older than ``lna.sch``, is refused with the command that renders it again. ``lauwin pick`` and ``lauwin mc`` pass through the same check.

An output folder holds the results of one study. The first run writes ``lauwin.stamp`` into it, with the study's path and a hash of the study file and of the corners and rows that it takes from the limits file. A rerun of the same study finds its own stamp and resumes from the points already run. Another study, an edited study or a folder that holds files but no stamp is refused, so the corner plots or a ``pick.txt`` of an earlier study never sit beside new results. Give another ``--out``, or remove the folder to start afresh.

Progress goes to stderr, as one rewritten line on a terminal and as a line at every tenth of the run otherwise. A rerun of ``lauwin window designs/lna/study_scenario.toml -j 2`` after a Ctrl-C printed, among others, the line below. That run gave its times as ``0:02`` and ``0:40``; the line is shown here in the units that progress lines now write::

   window: 388/968 points, 361 resumed, 2 s elapsed, about 40 s left

Points taken from an earlier run count as resumed and stay out of the rate, and the time left comes from the rate of the points run now. Note that it counts every point still to come as one to run, so it reads high while later testbenches and corners still have stored points. ``lauwin mc`` and each Monte Carlo run of ``lauwin pick`` count samples the same way. Ctrl-C stops a run with one line and exit status 130::

   lauwin: interrupted; a rerun with the same --out resumes from the points already run

Every finished point and sample is stored as it finishes, so the rerun picks up where the run stopped (``lauwin mc`` says samples, and ``lauwin pick`` points and samples).

A scenario variable is a parameter of ``lna.param`` or one of R_CG, R_CS and R_B in ohms, in ``[scenario]`` as on the command line. A resistor in ohms sets its body length for its width in ``lna.param`` (or the scenario's own width) on the 5 nm grid, by the kit's ``res_high_po`` model in ``lauwin.resistor``. R_B sets the replica ``Rbr`` as well, to N R_B with N = nf_cg / nf_bg (8 in ``lna.param``, so 3.2 kohm against 400 ohm), because ``Mbg`` is ``Mcg`` scaled down by N. N comes from the scenario when it sets ``nf_cg`` or ``nf_bg`` and from ``lna.param`` otherwise, so an axis over ``nf_cg`` leaves ``Rbr`` where the drawn replica has it. A scenario that gives a resistor both in ohms and by its length is refused. Only a bias current or a resistance in ohms takes a SPICE suffix (``"215u"``, ``"3.2k"``). A finger count, a size in um and a design limit are plain numbers, and an axis ``scale`` must be a TOML number, never a string.

``lauwin window STUDY --vary R_CG=350,400,450`` runs the window once for each value of one scenario variable (a parameter, or R_CG, R_CS or R_B in ohms, set through the resistor's length) and prints, for each value, the window's points and area, each row's best margin in its own unit and the sides of the grid that the window touches. One ``--vary`` is allowed a run, and a second one is refused rather than silently replacing the first.

Reading the report
------------------

Below the window's size the report names every side of the grid that the window touches, for example "W_CS at its upper end (420 um)". A window that touches a side has not been closed there by any row, so its true extent and its best points may lie past the grid, and we widen the grid on that side before trusting either.

Rows are compared with each other only in units of their Monte Carlo spread. Without spreads the report gives a table with one line a row: the row's best margin over the window in its own unit (the least over corners, at the point where that is greatest), the corner or tied corners that set it, the point, and the grid edge that the point lies on, if any. With an empty window the same table is taken over the whole grid, so it shows how far each row is from holding anywhere. Nothing is ranked across rows, and no single best point is chosen, because a dB and a mA do not subtract. A margin is a difference, so a row in dBm (IIP3) gets its margin in dB. Where two points tie, the one nearest the centroid of the window is given, so that a row that does not depend on one variable is not reported at an edge by accident.

``lauwin window STUDY --spreads build/mc/samples_tt_mismatch.csv`` reads the samples that ``lauwin mc`` (``make mc``) writes and takes each row's standard deviation over them (n - 1), as ``lauwin pick`` does. The table then also gives each row's spread and its best margin in standard deviations, and one line ranks the rows: the least margin over rows and corners in standard deviations, the row and corner that set it, and the window point where it is greatest. The spreads are taken as constant over the grid, and the file carries no record of the point where it was drawn, so it should come from a Monte Carlo inside the window. A samples file that is missing, garbled or lacks a figure of the study's rows stops the command before anything runs.

Every plot marks the block's own sizes from ``lna.param`` with an open diamond, and when they lie off the grid the legend says so. Each isoline carries short ticks on the side where its row fails, so the window lies on the smooth side of every line. In the plot over every corner a row's line is the zero contour of its least distance over the corners, and its label names the corner or corners that set it, taken from the grid points on either side of the line (for example "nf (ss_hot)"). The corner that sets more of the line comes first.

Drawing a window again
----------------------

``lauwin plot WINDOW.csv`` draws a window again from the ``window.csv`` of its run, without the study, the netlist or ngspice. It draws the plot over every corner, or one corner's with ``--corner``, exactly as the run drew it. ``--x-range A,B`` and ``--y-range C,D`` narrow the view, in the axis units of the plot (um or mA), and ``--out`` names the PNG, which is otherwise ``plot_all.png`` or ``plot_CORNER.png`` beside the CSV. A range must run from the lower end to the upper, so ``--x-range 450,250`` is refused rather than sorted, and a range that misses the grid is refused as well. A range with a negative lower end is written with an equals sign (``--y-range=-5,5``), or argparse takes it for an option.

For example, the candidate's window at its worst corner, narrowed to the wider half of W_CS::

   lauwin plot doc/study/window_w_final.csv --corner ss_low_hot_lv --x-range 300,550 --out build/plot/w_final.png

Besides its table of figures and distances, ``window.csv`` begins with one line for each thing the plot needs, ``#``, a key, a colon and a JSON value:

=============  ===================================================================================
Key            Value
=============  ===================================================================================
``study``      the study file as given on the command line
``x``, ``y``   each axis: its parameter, label, unit, scale, first and last value and step count
``corners``    each corner with its conditions, in the run's order
``rows``       the study's rows, with their figure, limits and unit
``design``     the study's design rows, drawn dashed
``nominal``    the parameter file's name and its value of each axis parameter that it sets
=============  ===================================================================================

Readers that take plain CSV skip these lines (``comment="#"`` in pandas). The distances (``d_`` columns) are written in full, so the redraw is exact, while the figures keep six digits. ``lauwin plot`` refuses a CSV that has lost a description line, a column, a corner or a single point, that gives a point twice or off the grid, that holds a field that is not a number, or whose ``feasible`` and ``window`` columns do not follow from its distances and failed runs.

``tests/test_plot.py`` draws the field study's window from its run and again from its CSV, at every corner and over all of them, and compares the two: the title, legend, labels, marks, every contour's segments and the pixels of the PNG. It runs the ranges in both orders and every broken CSV above, and it draws each window of ``doc/study/`` from its CSV and checks the points, the worst corner and the pixels against the committed report and PNG.

The LNA's window at the first cut
---------------------------------

``make window JOBS=6`` on the sources of commit 1704704, which added this page, with the first cut's sizes of ``lna.param`` (31 by 31 points, five corners, 24,025 runs, about 3 minutes with 6 workers) gave the window below. Its report is ``doc/study/lna_window_report.txt``, and the plots are ``doc/study/lna_window_all.png`` and ``doc/study/lna_window_ss_hot.png``, copied from ``build/window/``. The CSV (1.2 MB) is not committed.

.. image:: study/lna_window_all.png

The window holds 172 of 961 points, in the upper right of the grid, and NF at ss_hot closes it everywhere else. NF is also the tightest row at tt and ff_hot. S11 closes only the bottom of the grid, where W_CG is under about 50 um. Gain, f3db and idd hold over the whole grid at every corner, and so do both saturation rows and both headroom rows inside the window. The best point by the worst-row margin of that report is the largest one, W_CS 420 um and W_CG 190 um, with 0.26 dB of NF to spare at ss_hot.

The report format has changed since that run. Its "worst-row margin" took the least raw distance across rows in dB, GHz and mA, which the report no longer does, and it did not say that its best point is a corner of the grid, that the window runs off the W_CS and W_CG upper ends, or that IIP3 was left out. The study ran then without the twotone testbench, with the five rows named above, and with the headroom rows as design rows. It has not been run again with the eight rows of ``signoff/lna.toml``.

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

The table is in the report format of that run. Each margin in it is the least raw distance across the rows, and each happened to be set by NF, so it is in dB. The best point of all three is the grid's corner, W_CS 420 um and W_CG 190 um. ``designs/lna/study_scenario.toml`` still names its five rows and runs no twotone testbench, so its report now names IIP3 as left out.

A larger R_CG opens the window toward smaller devices, as eq. (9) suggests, because the load's own noise and the CS channel noise fall against the gain. The cost shows in the rows that the window study watches next, f3db and the output headroom.

Checks
------

``tests/test_window.py`` runs the engine on analytic fields with a known window (two straight limits, a band and a disc), just inside and just outside each limit, with failed points and with empty windows. Rows in dB, mA and dBm (``tests/cases/units_study.toml``) are run in both orders to show that nothing is ranked without spreads and that with spreads the ranking follows the standard deviations, not the raw units, for two sets of spreads that give different answers. A disc placed inside the grid, against one side and in two corners checks the edges that the report names. The plot tests check that the isolines keep the holding side on their left on a known field (so the ticks stand on the failing side), that the all-corner label names the corner that binds, and that the nominal point is marked or said to be off the grid. Garbled spread files must fail before anything runs.

``tests/test_window_agreement.py`` runs the 7 by 7 window of ``tests/cases/study_agreement.toml`` at tt and ss_hot with two workers. That study reads ``signoff/lna.toml`` and runs the twotone testbench, so its window is formed from all eight binding rows. For every row and corner whose isoline crosses the grid, the test writes plain decks with their own analyses and ``meas`` lines (``tests/plain_decks.py``, which shares no code with the runner or the extractors) at the two grid points on either side of it. Each plain figure must match the window's figure within a tolerance by unit (0.05 dB, 0.1 dBm, 0.02 GHz, 0.005 mA, 1 mV) and give the same verdict. A second test runs the plain deck of every row at each corner at the grid point nearest its limit, so a row whose isoline stays off the grid still has its figure checked once a corner. A test also shows that one point gives the same figures with width axes, with current axes and in ``signoff sim --schematic``.

The plain IIP3 deck runs a two-tone transient at -30 and at -25 dBm a tone, takes 1024 samples from 520 to 620 ns with steps of at most 5 ps, and reads the tone and IM3 bins of ngspice's own ``fft`` (rectangular window) with ``meas`` lines. It gives P_in + (P_fund - P_IM3) / 2 at -30 dBm on the differential output, from the larger IM3 product and the tone beside it. Where that product does not rise 2.5 to 3.5 dB/dB from -30 to -25 dBm, the deck runs -40 and -35 dBm as well and gives the figure at -40 dBm, as the bench does. It has no rerun at -20 dBm for a product near the floor. ``test_lower_levels_agree_with_a_plain_deck`` takes both at W_CS 500 um, W_CG 50 um of ``designs/lna/study_candidate.toml`` at ss_hot, where the larger product rises 4.01 dB/dB from -30 to -25 dBm. There the bench read -4.115 dBm at -40 dBm (3.07 dB/dB to -35 dBm) and the plain deck -4.071 dBm, against -5.119 dBm that the bench would have read at -30 dBm (the plain deck read -4.851 dBm there, so the two part by 0.27 dB at a level whose slope is off). This was the run of ``.venv/bin/python -m pytest -q -s tests/test_window_agreement.py -k lower_levels`` on the schematic netlist, on the working tree over commit 1a0d3b3 (6ef248b merged into the twotone work). The bench steps at 10 ps, and at W_CS 270 um, W_CG 115 um at tt the plain deck gave 4.844 dBm at 10 ps, 4.811 dBm at 5 ps and 4.796 dBm at 2.5 ps, so the bench reads IIP3 a few hundredths of a dB high. The 0.1 dBm tolerance covers that with room. The headroom decks are an ``op`` with their own ``let`` and ``echo``.

Most rows never cross a grid this small, and the test prints each row and corner that it could not check on both sides of an isoline, with the reason. The run of ``taskset -c 0,1 .venv/bin/python -m pytest -q -s tests/test_window_agreement.py`` on the working tree over commit b6df8d8 (3 minutes on two cores) checked the isolines of NF at tt and of S11 and NF at ss_hot, and all six points agreed to 0.0001 dB. The other 13 pairs went unchecked:

======  ===============  ====================  =========================  ==========================
Corner  Row              Reason                Nearest the limit          At (W_CS, W_CG)
======  ===============  ====================  =========================  ==========================
tt      s11              holds at every point  +0.296 dB                  420 um, 40 um
tt      gain             holds at every point  +4.415 dB                  120 um, 40 um
tt      iip3             holds at every point  +8.133 dB                  420 um, 40 um
tt      f3db             holds at every point  +1.694 GHz                 420 um, 190 um
tt      idd              holds at every point  +1.523 mA                  420 um, 190 um
tt      ibcg_headroom    holds at every point  +0.373 V                   120 um, 40 um
tt      ibcs_headroom    holds at every point  +0.860 V                   120 um, 40 um
ss_hot  gain             holds at every point  +4.123 dB                  120 um, 40 um
ss_hot  iip3             holds at every point  +5.810 dB                  420 um, 40 um
ss_hot  f3db             holds at every point  +0.682 GHz                 420 um, 190 um
ss_hot  idd              holds at every point  +1.803 mA                  420 um, 190 um
ss_hot  ibcg_headroom    holds at every point  +0.191 V                   120 um, 40 um
ss_hot  ibcs_headroom    holds at every point  +0.773 V                   120 um, 40 um
======  ===============  ====================  =========================  ==========================

At those points nearest the limit every plain figure agreed with the window's, IIP3 to 0.005 dB (3.133 against 3.138 dBm at tt, 0.810 against 0.808 dBm at ss_hot) and the rest to 0.0002 in their units. So IIP3 and the headroom rows are checked against a second path at one point a corner, but no isoline of theirs has been checked, because none crosses this grid.
