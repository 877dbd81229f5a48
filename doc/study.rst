LNA design study on the schematic
=================================

This page applies the design-window method of "Design-Window Methodology for Inductorless Noise-Cancelling CMOS LNAs", Section IV, to our CG-CS balun (``doc/lna.rst``). It runs the crossings of the corners first. Then it moves the scenario from the first cut's, one variable at a time as the paper's Fig. 4 does, and keeps a move only when the window's score grows (Figs. 6 to 8). Last, it draws the final scenario's window over both pairs of main variables. Every figure here is a schematic figure of ``build/netlist/lna.spice`` with the sizes of ``designs/lna/lna.param`` and the scenario named beside it. The study does not change ``lna.param``. The window after layout, the pick and the block's sign-off come with the next issue. Every file under ``doc/study/`` is a copy of a run's output, and ``doc/study/README.rst`` names the command that made each one.

Every run on this page was made on the first circuit, before the cascodes of ``doc/lna.rst``, at the commits that each section names. The study files in ``designs/lna/`` now run the cascoded block, so they no longer give these figures.

The design in a few lines
-------------------------

The source drives node ``x``, the source of ``Mcg``, through ``Cin``. ``Mcg`` sets the 50 ohm match, and its drain load ``Rcg`` gives the in-phase output ``outp``. ``Mcs`` senses ``x`` through ``Cc`` and drives ``outn`` across ``Rcs``. The channel noise of ``Mcg`` reaches both outputs in phase, so it cancels in the differential output when g_mCS R_CS = R_CG (1/R_S + 1/R_B) (the paper's Section II). ``Rb`` takes ``Mcg``'s DC current from ``x`` to ground. Both stages are biased by diode-connected replicas. ``Mbg`` has ``nf_bg`` fingers and ``Rbr`` in its source, ``Mbs`` has ``nf_bs`` fingers, and each branch carries about N = nf_cg / nf_bg or nf_cs / nf_bs times its pin current (8 in ``lna.param``).

Two rows pull the design apart, and they bind where the passives go the other way from the transistors:

- NF binds hot, with slow transistors and low passives: ``ss_low_hot_lv`` (ss, low resistors and capacitors, 1.71 V, 125 C). The pin currents stay put over the corners, so at 125 C with slow transistors g_mCS is at its lowest, and with it the CS stage's share of the cancellation, while the low ``Rcs`` and ``Rcg`` give the least gain over their own noise. NF wants a wide ``Mcs`` with plenty of current.
- S11 binds at the top of the band (1 GHz) with fast transistors and high passives: ``ff_high_hot_lv`` (ff, high resistors and capacitors, 1.71 V, 125 C). The input node carries the gate capacitance of ``Mcs`` through ``Cc``, raised by the Miller effect of the CS stage's gain, and the high ``Rcg`` raises the input resistance, R_in = (R_CG + r_o) / (1 + g_m r_o). S11 wants a narrow ``Mcs``.

The sparam bench's ``zin.txt`` at ``ff_high_hot_lv`` with ``cin_n`` 35 and W_CS 450 um, W_CG 175 um (a point of step 01 of the first pass below, ``build/moves/runs/sparam-ff_high_hot_lv``) shows it. Z_in runs from 78.7 - 25.5j ohm at 300 MHz (S11 -10.67 dB) to 53.6 - 35.9j ohm at 1 GHz (-9.65 dB). The admittance at 1 GHz, 12.9 + 8.6j mS, is a shunt capacitance of about 1.4 pF across 78 ohm, so the band's top edge is set by the capacitance at ``x``, not by ``Cin``.

The layout adds to both rows. At the first window's pick the extraction with wire resistance cost 0.43 to 0.54 dB of NF and 0.50 to 1.31 dB of S11 over the five corners (``doc/lna.rst``, Extraction penalty). The schematic margin that the next issue needs is therefore about 0.54 + 3 x 0.018 = 0.60 dB of NF and 1.31 + 3 x 0.091 = 1.58 dB of S11, with the spreads of the start's Monte Carlo below.

Crossings
---------

``lauwin crossings STUDY --point ... -j N --out DIR`` runs every bench of the study once on the schematic at the specification's corners and at every crossing of ``designs/lna/crossings.toml``. The crossings are those of the plan, "lauwin architecture", in its Verification section: ss with low passives and ff with high passives, each at -40 and 125 C and at 1.71 and 1.89 V, ff with low passives at 125 C and 1.71 V, ss with high passives at -40 C and 1.89 V, and tt with both pin currents 10 % low and 10 % high. Their headers come from ``lauwin.spice.corner_header``, the builder of the sign-off headers. ``tests/test_corners.py`` first checks that it reproduces, line for line, the header that ``signoff sim`` writes at each corner of ``signoff/lna.toml``. It then adds the crossings without a bias factor to a scratch copy of the configuration, has ``signoff validate`` accept them and compares their headers the same way. The bias crossings have the tt header, and ``tests/test_crossings.py`` checks one against a plain op deck whose own ``.param`` lines set both pin currents to 0.9 times their values.

The table gives NF and S11 at the three points where the crossings ran: the first cut (``lna.param``, W_CS 240 um, W_CG 80 um), the first window's pick (W_CS 420 um, W_CG 175 um, ``doc/window.rst``) and the start of this study (W_CS 450 um, W_CG 175 um, the best point of the start's window below). NF and S11 are in dB, and ``!`` marks a miss. No other row misses at any of them. The full tables, every row at every corner, are ``doc/study/crossings_first_cut.txt``, ``crossings_first_pick.txt`` and ``crossings_start.txt``.

===============  ========================  ============  =============  ========  =============  ==============  =========
Corner           Conditions                NF first cut  NF first pick  NF start  S11 first cut  S11 first pick  S11 start
===============  ========================  ============  =============  ========  =============  ==============  =========
tt               tt, typical, 1.8 V, 27 C  4.14          3.56           3.52      -13.11         -11.61          -11.39
ss_cold          ss, high, 1.71 V, -40 C   3.47          2.93           2.88      -13.87         -11.38          -11.14
ss_hot           ss, high, 1.71 V, 125 C   5.48!         4.76           4.70      -11.80         -11.44          -11.26
ff_cold          ff, low, 1.89 V, -40 C    3.14          2.64           2.59      -14.49         -11.72          -11.53
ff_hot           ff, low, 1.89 V, 125 C    5.03!         4.45           4.42      -11.99         -11.62          -11.44
ss_low_cold_lv   ss, low, 1.71 V, -40 C    3.81          3.28           3.23      -14.29         -12.02          -11.76
ss_low_cold_hv   ss, low, 1.89 V, -40 C    3.77          3.23           3.18      -14.35         -11.93          -11.68
ss_low_hot_lv    ss, low, 1.71 V, 125 C    5.86!         5.14!          5.09!     -12.55         -12.18          -11.96
ss_low_hot_hv    ss, low, 1.89 V, 125 C    5.77!         5.07!          5.01!     -12.62         -12.16          -11.92
ff_high_cold_lv  ff, high, 1.71 V, -40 C   2.86          2.39           2.36      -13.04         -11.07          -10.88
ff_high_cold_hv  ff, high, 1.89 V, -40 C   2.80          2.32           2.29      -13.66         -11.20          -11.00
ff_high_hot_lv   ff, high, 1.71 V, 125 C   4.92          4.37           4.35      -9.57!         -9.55!          -9.43!
ff_high_hot_hv   ff, high, 1.89 V, 125 C   4.75          4.20           4.18      -10.16         -10.01          -9.88!
ff_low_hot_lv    ff, low, 1.71 V, 125 C    5.18!         4.60           4.57      -11.51         -11.34          -11.17
ss_high_cold_hv  ss, high, 1.89 V, -40 C   3.42          2.88           2.83      -13.97         -11.34          -11.10
tt_bias_low      tt, pin currents x 0.9    4.20          3.61           3.56      -12.76         -11.63          -11.41
tt_bias_high     tt, pin currents x 1.1    4.09          3.52           3.48      -13.38         -11.55          -11.33
===============  ========================  ============  =============  ========  =============  ==============  =========

Commands: ``lauwin crossings designs/lna/study.toml -j 4 --out build/crossings/first_cut``, the same with ``--point nf_cs=84,nf_cg=35 --out build/crossings/first_pick`` on the sources of commit b576b87, and with ``--point nf_cs=90,nf_cg=35 -j 2 --out build/crossings/start`` on those of commit 25fb63d, which had made three crossings sign-off corners (its table calls them spec).

Five crossings miss a row, and each is now kept (``kept = true`` in ``crossings.toml``), so it is a corner of every study that names that file:

- ``ss_low_hot_lv``, ``ss_low_hot_hv`` and ``ff_low_hot_lv`` miss NF. They are ``[[corner]]`` tables of ``signoff/lna.toml`` as well (``signoff validate signoff/lna.toml`` accepts them), so sign-off holds every row there after extraction. Their NF misses fall under the pending row ``lna:spec:nf``. A kept crossing that is a sign-off corner runs once, as that corner. Eight corners cost CI time: ``.ci/run`` on a clean clone of commit 41da750, pinned to two cores with an empty HOME, took 45 min 58 s, of which ``signoff run signoff/lna.toml`` took 38 min 42 s (its spec check 2254 s), against the plan's budget of 25 min for a sign-off run at five corners. That leaves 14 minutes of the hour for the oscillator, whose sign-off the plan budgets at 10 minutes before its tests and build, so the budget is thin.
- ``ff_high_hot_lv`` and ``ff_high_hot_hv`` miss S11. S11 has no pending row, and the first cut's layout, which CI signs off, misses S11 at ``ff_high_hot_lv`` on the schematic already, so a sign-off corner there would fail CI on a row that no pending row may cover. Both stay listed under ``lauwin:study:crossings`` with their figures, until the block is redrawn at a pick that holds them.

``ff_high_hot_hv`` passed at the first cut and at the first pick and missed only at the start's point. It was kept after the first pass of moves had begun, so that pass ran without it and the second pass holds it. At every point where the crossings ran it reads 0.4 to 0.6 dB better than ``ff_high_hot_lv``, which therefore sets the S11 margin.

Spreads
-------

A score in standard deviations needs each row's spread. They come from one 40-sample mismatch Monte Carlo at tt at the start, at the sizes of ``lna.param``: ``lauwin mc designs/lna/study.toml --samples 40 -j 3 --out build/study/mc_start``, whose samples are ``doc/study/spreads_start.csv``. The standard deviations (n - 1) are 0.091 dB for S11, 0.050 dB for gain, 0.018 dB for NF, 0.103 dB for IIP3, 0.023 GHz for f3db, 0.055 mA for idd, 7.0 mV and 2.4 mV for the two headroom rows. They are taken as constant over every grid of this page.

Scenario moves
--------------

``lauwin moves MOVES.toml -j N --out DIR`` runs the window of the start scenario, then of each move, one scenario variable set to a new value from the scenario kept so far. The score of a window is the least margin over rows and corners in standard deviations at its best pickable point. Where the window is empty, it is taken at the best grid point that has no failed run, and such a score ranks below any window's. A move is kept when its score beats the kept one. Each window is 9 by 9 points over W_CS 150 to 550 um and W_CG 50 to 250 um (``designs/lna/study_moves.toml``), with every binding row of ``signoff/lna.toml`` (S11, gain, NF, IIP3, f3db, idd and both headroom rows), the two saturation design rows, at the five corners of the specification and every kept crossing. Each window's report names the grid sides that its best margins touch. A 9 by 9 window at nine or ten corners took 6 to 11 minutes with 7 workers on this 8-core machine, as other runs shared it.

First pass
~~~~~~~~~~

``lauwin moves designs/lna/moves.toml -j 7 --out build/moves`` on the sources of commit b576b87, from the first cut's scenario. It holds the nine corners of that time (``ff_high_hot_hv`` was kept later). The table is ``doc/study/moves_first.txt`` (and ``.csv``). Each margin is the row's best over the grid in its own unit, the least over corners. The grid's is given because no window of this pass holds a point.

====  =========  ========  =======  ===========  ===========  ==================================  ========
Step  Variable   Old       New      S11 (dB)     NF (dB)      Score (std devs), row and corner    Kept
====  =========  ========  =======  ===========  ===========  ==================================  ========
00    start      \-        \-       +0.848       +0.121       -6.232, s11 at ff_high_hot_lv       start
01    cin_n      25        35       +1.071       +0.148       -3.880, s11 at ff_high_hot_lv       kept
02    i_cs_bias  215 uA    270 uA   +1.043       +0.283       -8.951, nf at ss_low_hot_lv         no
03    R_CG       400 ohm   450 ohm  +0.265       +0.318       -6.613, s11 at ff_high_hot_lv       no
04    R_CG       400 ohm   350 ohm  +1.978       -0.072       -13.918, nf at ss_low_hot_lv        no
05    R_B        397 ohm   450 ohm  +0.489       +0.224       -6.504, s11 at ff_high_hot_lv       no
06    R_B        397 ohm   350 ohm  +1.646       +0.063       -5.882, nf at ss_low_hot_lv         no
07    R_CS       350 ohm   400 ohm  +1.085       +0.028       -17.807, nf at ss_low_hot_lv        no
08    R_CS       350 ohm   300 ohm  +1.061       +0.288       -2.402, s11 at ff_high_hot_lv       kept
09    i_cg_bias  125 uA    140 uA   +0.749       +0.316       -4.483, nf at ss_low_hot_lv         no
10    i_cg_bias  125 uA    110 uA   +1.224       +0.255       -1.466, nf at ss_low_hot_lv         kept
11    nf_bs      6         4        +1.176       +0.483       -5.950, nf at ss_low_hot_lv         no
====  =========  ========  =======  ===========  ===========  ==================================  ========

Gain holds by 4.4 dB or more, IIP3 by 6.1 dB or more, f3db by 1.7 GHz or more, idd by 2.2 mA or more and the CS headroom by 0.68 V or more in every step. The CG headroom row drops to +0.105 V where R_B or i_cg_bias rises (steps 05 and 09). The first pass kept ``cin_n`` 35, R_CS 300 ohm and i_cg_bias 110 uA (``doc/study/moves_first_final.toml``) and ended at -1.466 standard deviations, NF at ``ss_low_hot_lv`` missing by 0.027 dB at W_CS 400 um, W_CG 200 um. Each row's best margin is positive in every step, but at different points, so the window stays empty. In the window of step 10 S11 wants W_CS under about 370 um and NF over about 410 um.

Second pass
~~~~~~~~~~~

``lauwin moves designs/lna/moves_second.toml -j 7 --out build/moves_second`` on the sources of commit 3d81c5b. Its study, ``designs/lna/study_moves_second.toml``, is ``study_moves.toml`` with the first pass's ``final.toml`` as its scenario, and it holds ``ff_high_hot_hv`` as well. Its start reads -1.466 standard deviations, the first pass's final score, so ``ff_high_hot_hv`` does not bind there. It moves the CS branch (more pin current into a lower load), R_B and R_CG in smaller steps than the first pass, ``Cc`` and the CS replica ratio. The table is ``doc/study/moves_second.txt`` (and ``.csv``). A margin is over the window where the window holds a point and over the grid where it is empty, and each is the least over corners.

====  =========  ========  =======  ======  =========  =========  =========  ==================================  ========
Step  Variable   Old       New      Points  S11 (dB)   NF (dB)    idd (mA)   Score (std devs), row and corner    Kept
====  =========  ========  =======  ======  =========  =========  =========  ==================================  ========
00    start      \-        \-       0       +1.224     +0.255     +2.837     -1.466, nf at ss_low_hot_lv         start
01    i_cs_bias  215 uA    250 uA   0       +1.204     +0.334     +2.591     -1.374, s11 at ff_high_hot_lv       kept
02    R_CS       300 ohm   270 ohm  3       +0.058     +0.026     +0.705     +0.551, s11 at ff_high_hot_lv       kept
03    i_cs_bias  250 uA    290 uA   3       +0.042     +0.097     +0.377     +0.462, s11 at ff_high_hot_lv       no
04    R_B        397 ohm   420 ohm  0       +0.968     +0.456     +2.533     -1.403, s11 at ff_high_hot_lv       no
05    R_B        397 ohm   380 ohm  0       +1.386     +0.391     +2.531     -0.163, nf at ss_low_hot_lv         no
06    R_CG       400 ohm   420 ohm  0       +0.918     +0.481     +2.534     -1.853, s11 at ff_high_hot_lv       no
07    R_CG       400 ohm   380 ohm  4       +0.060     +0.080     +0.424     +0.660, s11 at ff_high_hot_lv       kept
08    cc_n       4         5        0       +1.492     +0.406     +2.532     -0.084, s11 at ff_high_hot_lv       no
09    cc_n       4         3        2       +0.119     +0.005     +0.383     +0.278, nf at ss_low_hot_lv         no
10    nf_bs      6         5        8       +0.278     +0.167     +0.346     +2.225, nf at ss_low_hot_lv         kept
====  =========  ========  =======  ======  =========  =========  =========  ==================================  ========

The window first holds points at step 02, where R_CS falls to 270 ohm with the CS pin current at 250 uA: a lower load at more current keeps g_mCS R_CS for the cancellation while the Miller gain of ``Mcs`` and its width fall, which is what S11 needs. The pass kept i_cs_bias 250 uA, R_CS 270 ohm, R_CG 380 ohm and ``nf_bs`` 5 (``doc/study/moves_second_final.toml``), and ended at +2.225 standard deviations. Fewer ``Mbs`` fingers raise the CS replica ratio from 70 / 6 to 70 / 5 at the best point's width, so the same pin current gives about 20 % more CS current. That buys NF with the supply current, whose margin falls to 0.35 mA at ``ff_cold``. Gain holds by 3.9 dB or more, IIP3 by 6.0 dB or more, f3db by 0.88 GHz or more and both headroom rows by 0.21 V or more in every step.

The second pass kept four moves, so by the paper's rule the moves had not converged. A short third pass ran from the candidate's scenario with the three near misses of the second pass: ``lauwin moves designs/lna/moves_third.toml -j 4 --out build/moves_third`` on the sources of commit 5c7a4c5 (``doc/study/moves_third.txt``, ``.csv`` and ``moves_third_final.toml``). Margins are over the window.

====  =========  ========  =======  ======  =========  =========  =========  ==================================  ========
Step  Variable   Old       New      Points  S11 (dB)   NF (dB)    idd (mA)   Score (std devs), row and corner    Kept
====  =========  ========  =======  ======  =========  =========  =========  ==================================  ========
00    start      \-        \-       8       +0.278     +0.167     +0.346     +2.225, nf at ss_low_hot_lv         start
01    i_cs_bias  250 uA    270 uA   6       +0.273     +0.079     +0.186     +2.760, idd at ff_cold              kept
02    cc_n       4         3        3       +0.364     +0.011     +0.138     +0.590, nf at ss_low_hot_lv         no
03    R_B        397 ohm   380 ohm  6       +0.421     +0.050     +0.180     +2.368, idd at ff_cold              no
====  =========  ========  =======  ======  =========  =========  =========  ==================================  ========

Its start reproduces the candidate's score, +2.225. It kept i_cs_bias 270 uA, which raises the score to +2.760 with the supply current at ``ff_cold`` now the tightest row (0.19 mA at best over the window). The window shrinks to 6 points, and NF's best margin over it falls from 0.167 to 0.079 dB, because the supply row takes the widest points. So the score grows while the NF margin does not, and the supply current now binds. The pass was cut at three moves for the time of this session, so the moves have still not converged. The candidate below stays the second pass's final scenario, the one whose crossings and Monte Carlo were run.

The candidate's window touches the W_CG upper end (250 um), so the grid has not found that side of it. Above W_CG 150 um the NF and S11 isolines run almost parallel to the W_CG axis in every window of this page (the plots below). In the candidate's window at W_CS 350 um (``doc/study/window_w_final.csv``), NF at ``ss_low_hot_lv`` falls by less than 0.01 dB a step above W_CG 175 um and rises again from 225 to 250 um (4.959 to 4.962 dB), while S11 at ``ff_high_hot_lv`` is best at W_CG 175 um (-10.28 dB) and worsens to -10.18 dB at 250 um. A wider W_CG axis therefore closes that side with NF and S11 together, and it was not run. The other three sides are closed by NF (``ss_low_hot_lv``) at small W_CS and by S11 (``ff_high_hot_lv``) at large W_CS and at small W_CG.

Windows
-------

Each plot is the window over every corner: each row's isoline is the zero contour of its least distance over the corners, with ticks on the side where it fails, the label naming the corner that sets it, a green dot at each window point and a red cross at each point where a run failed. The open diamond marks ``lna.param``'s own sizes or currents. The reports beside the plots give each row's best margin, the share of the grid that each row holds at each corner, and every failed run with its log. The six windows were rerun on their own for their CSVs (``doc/study/window_*.csv``), and every rerun gave the figures of the run named here. ``doc/study/README.rst`` names each rerun.

Over W_CS and W_CG
~~~~~~~~~~~~~~~~~~

The pin currents stay fixed, so the branch currents scale with the widths through the replica ratios, and each point runs at the scenario's current density.

The start (``doc/study/window_w_start.png``, step 00 of the first pass, first cut's scenario):

.. image:: study/window_w_start.png

The window is empty. S11 at ``ff_high_hot_lv`` holds left of W_CS about 300 um and NF at ``ss_low_hot_lv`` right of about 480 um, with 180 um of W_CS between them where neither holds. Below W_CG about 100 um S11 closes the grid.

The intermediate scenario (``doc/study/window_w_intermediate.png``, step 10 of the first pass: ``cin_n`` 35, R_CS 300 ohm, i_cg_bias 110 uA):

.. image:: study/window_w_intermediate.png

The gap has narrowed to about 40 um of W_CS (S11 under about 370 um, NF over about 410 um), and the window is still empty.

The final scenario (``doc/study/window_w_final.png``, step 10 of the second pass, the candidate's), with the same plot at ``ss_low_hot_lv`` and ``ff_high_hot_lv`` alone in ``window_w_final_ss_low_hot_lv.png`` and ``window_w_final_ff_high_hot_lv.png``:

.. image:: study/window_w_final.png

The window holds 8 of 81 points at W_CS 350 to 400 um and W_CG 150 to 250 um. NF closes it on the left, S11 on the right above W_CG 175 um, the supply current (``ff_cold``) on the right below it, and NF and S11 together at the bottom. The crosses at W_CS 450 um and above are twotone runs at ``ss_cold`` and ``ss_hot`` whose IM3 product rose by more than 3.5 dB/dB between -30 and -25 dBm, so the bench gave no IIP3 there. They lie beyond the idd isoline, so they do not close this window, but in the start's window they sat next to NF's side (below).

Over I_CS and I_CG
~~~~~~~~~~~~~~~~~~

The widths stay at the best point of each scenario's width window, and the axes sweep the two pin currents. Each axis is labelled with the branch current at tt that the replica ratio gives, N times the pin current, with N = nf_cs / nf_bs and nf_cg / nf_bg at those widths (15 and 17.5 at the start, 13.3 and 20 at the intermediate scenario, 14 and 22.5 at the candidate). The diamond marks the pin currents of ``lna.param`` at those widths, not the scenario's own, where a scenario moved a current.

The start at W_CS 450 um, W_CG 175 um (``lauwin window designs/lna/study_current_start.toml -j 3 --out build/current_start --spreads doc/study/spreads_start.csv`` on the sources of commit 3d81c5b, ``doc/study/window_i_start.png``):

.. image:: study/window_i_start.png

The intermediate scenario at W_CS 400 um, W_CG 200 um (``lauwin window designs/lna/study_current_first.toml -j 3 --out build/current_first --spreads doc/study/spreads_start.csv`` on the sources of commit 18cf21e, ``doc/study/window_i_intermediate.png``). Its best point, at the scenario's own currents (2.87 and 2.2 mA), scores -1.466 standard deviations, the score of the same point in the width window, as it should:

.. image:: study/window_i_intermediate.png

The candidate at W_CS 350 um, W_CG 225 um (``lauwin window designs/lna/study_current_final.toml -j 4 --out build/current_final --spreads doc/study/spreads_start.csv`` on the sources of commit 41da750, ``doc/study/window_i_final.png``):

.. image:: study/window_i_final.png

The window holds 7 of 81 points and touches no side of the grid. NF at ``ss_low_hot_lv`` closes it on the left along a diagonal, the supply current at ``ff_cold`` on the right, and S11 at ``ff_high_hot_lv`` above and below: S11 holds only in a band of the CG branch current, about 1.8 to 2.9 mA, because the CG stage's transconductance sets the input resistance. Its best point, at the candidate's own currents (3.5 and 2.475 mA, 250 and 110 uA at the pins), scores +2.225 standard deviations, the score of the same point in the width window. The diamond marks ``lna.param``'s pin currents, 215 and 125 uA, at the candidate's widths.

What each mode shows
~~~~~~~~~~~~~~~~~~~~

The width windows hold the current density of each device fixed and move its capacitance with its current. They show that the two rows part over W_CS: S11 at ``ff_high_hot_lv`` wants a narrow ``Mcs``, because its gate and Miller capacitance load ``x`` at 1 GHz, and NF at ``ss_low_hot_lv`` wants a wide one. Above W_CG 150 um both isolines run almost parallel to the W_CG axis, so W_CG barely matters there. What they hide is the supply. idd holds at every point of every window of the first pass, so a width plot alone says nothing about how much current is left to spend, and it cannot show that a move of a pin current shifts every point's current at once.

The current windows hold the capacitance fixed and move g_m. They show that NF can be bought with either branch's current, along a diagonal isoline, that the supply current closes the top right at ``ff_cold``, that the CG headroom row (``ss_cold``, ``ss_hot``) caps I_CG, and that S11 holds only in a band of I_CG, which at the intermediate widths also narrows as I_CS rises. The candidate's window sits where the supply-current isoline cuts that S11 band on the NF side, and its best point lies between the S11 lines, one NF grid step inside. In the width windows the CG current moves with W_CG and the S11 band shows only as the lower S11 line at small W_CG. They also show the twotone bench's limit: above about 3.3 mA of CS current the IM3 product at ``ss_cold`` and ``ss_hot`` no longer rises at 3 dB/dB between -30 and -25 dBm, the bench gives no IIP3, and those points stay out of every window. What they hide is the capacitance: a current axis cannot show that the same g_m from a narrower device loads ``x`` less, which is why the moves that opened the window (R_CS down with more CS current, then more CS current per finger through ``nf_bs``) read best in the width windows.

The candidate
-------------

The candidate is the second pass's final scenario (``designs/lna/study_candidate.toml``) at the best point of its window (``designs/lna/candidate.toml``):

==========  ==================================  ===================================
Variable    First cut (``lna.param``)           Candidate
==========  ==================================  ===================================
W_CS        240 um (48 fingers)                 350 um (70 fingers)
W_CG        80 um (16 fingers)                  225 um (45 fingers)
``Mbs``     6 fingers                           5 fingers
``Mbg``     2 fingers                           2 fingers
R_CS        350 ohm                             270 ohm (``rcs_l`` 3.48 um)
R_CG        400 ohm                             380 ohm (``rcg_l`` 5.425 um)
R_B, Rbr    397 ohm, 3.2 kohm                   unchanged
``Cin``     25 MIM units, 39.7 pF               35 MIM units
``Cc``      4 MIM units                         unchanged
i_cs_bias   215 uA                              250 uA
i_cg_bias   125 uA                              110 uA
==========  ==================================  ===================================

``Rbr`` stays at 3.2 kohm, 8 R_B, because an axis over ``nf_cg`` keeps the drawn replica (``doc/window.rst``). At the candidate nf_cg / nf_bg is 22.5, so ``Mbg`` no longer sees the source degeneration of ``Mcg`` at the replica ratio, and the CG branch current follows its pin current only roughly. Every figure of this page is simulated with that replica, so none of them relies on the ratio. When the block is redrawn at a pick, ``nf_bg`` and ``Rbr`` should be set to one ratio again and the figures rerun.

Every row at every corner and crossing, from ``lauwin crossings designs/lna/study_candidate.toml --pick designs/lna/candidate.toml -j 2 --out build/crossings/candidate`` on the sources of commit 41da750 (``doc/study/crossings_candidate.txt``). No binding or design row misses anywhere.

================  =======  =======  =====  =======  ========  ======  =========  =========  ============  ==============
Corner            S11 dB   Gain dB  NF dB  IIP3     f3db GHz  idd mA  vdd-ibcg   vdd-ibcs   Imbalance dB  Imbalance deg
                                           dBm                        V          V
================  =======  =======  =====  =======  ========  ======  =========  =========  ============  ==============
tt                -12.25   20.99    3.46   4.91     3.49      5.02    0.635      1.038      1.31          4.00
ss_cold           -11.92   22.55    2.87   4.97     2.92      4.63    0.438      0.883      1.42          3.65
ss_hot            -11.56   21.17    4.59   3.75     2.44      4.69    0.465      0.947      1.93          2.92
ff_cold           -12.49   21.67    2.64   1.21     4.87      5.70    0.823      1.165      0.16          5.41
ff_hot            -12.44   18.71    4.30   2.33     4.29      5.66    0.834      1.201      0.31          4.86
ss_low_hot_lv     -12.56   19.79    4.96   9.67     3.13      5.02    0.581      0.947      2.19          2.57
ss_low_hot_hv     -12.57   20.00    4.89   9.16     3.19      5.22    0.761      1.127      2.43          2.78
ff_low_hot_lv     -12.15   18.19    4.43   1.53     4.28      5.29    0.654      1.021      0.11          4.42
ss_low_cold_lv    -12.75   21.22    3.21   7.99     3.70      5.00    0.545      0.883      1.60          3.21
ss_low_cold_hv    -12.68   21.50    3.17   8.02     3.78      5.26    0.725      1.063      1.78          3.45
ff_high_cold_lv   -11.95   21.80    2.35   -0.27    3.96      4.73    0.535      0.985      0.78          5.81
ff_high_cold_hv   -12.01   22.41    2.30   -0.15    3.94      5.07    0.715      1.165      0.64          6.47
ff_high_hot_lv    -10.24   18.78    4.18   1.75     3.55      4.72    0.538      1.021      0.59          4.97
ff_high_hot_hv    -10.67   19.37    4.04   1.76     3.52      5.04    0.718      1.201      0.46          5.72
ss_high_cold_hv   -11.91   22.85    2.83   5.93     2.98      4.86    0.618      1.063      1.60          4.00
tt_bias_low       -12.23   20.78    3.51   4.91     3.40      4.69    0.681      1.045      1.60          4.14
tt_bias_high      -12.22   21.15    3.43   4.89     3.57      5.35    0.589      1.031      1.05          3.83
================  =======  =======  =====  =======  ========  ======  =========  =========  ============  ==============

The first eight lines are the corners of ``signoff/lna.toml``. The tightest margins are NF, 0.041 dB at ``ss_low_hot_lv`` (4.959 dB against 5), S11, 0.24 dB at ``ff_high_hot_lv`` (-10.24 dB against -10), and idd, 0.31 mA at ``ff_cold`` (5.70 mA against 6). Everything else holds by 4.1 dB of gain, 4.7 dB of IIP3, 0.94 GHz of f3db and 0.23 V of headroom or more.

The 40-sample mismatch Monte Carlo at tt, ``make mc MC_SAMPLES=40 JOBS=2 MC_STUDY=designs/lna/study_candidate.toml MC_PICK=designs/lna/candidate.toml MC_OUT=build/mc_candidate`` on the same sources (``doc/study/mc_candidate.txt``, samples in ``mc_candidate_samples.csv``), holds every binding row in all 40 samples, ``nf_mismatch`` (mean 3.464 dB) and ``gain_mismatch`` (20.98 dB) included. Its spreads are 0.015 dB of NF, 0.032 dB of S11, 0.038 dB of gain, 0.13 dB of IIP3 and 0.083 mA of idd, close to the start's for NF and a third of the start's for S11.

Stretch rows
------------

The stretch rows gate nothing, and each is measured here on the schematic at the candidate, from the same crossing run and Monte Carlo:

===================  ==============  =================================================================================
Row                  Limit           Candidate on the schematic
===================  ==============  =================================================================================
``nf_stretch``       at most 4 dB    missed: 4.96 dB at ``ss_low_hot_lv`` (4.30 to 4.96 dB at the five hot sign-off corners, 3.46 dB at tt)
``iip3_stretch``     at least 0 dBm  met at the sign-off corners (1.21 dBm at ``ff_cold``); missed at the crossings ``ff_high_cold_lv`` (-0.27 dBm) and ``ff_high_cold_hv`` (-0.15 dBm)
``imbalance_gain``   at most 1 dB    missed: 2.43 dB at ``ss_low_hot_hv`` (0.11 to 2.43 dB over the sign-off corners, 1.32 dB mean at tt over the 40 samples, none under 1 dB)
``imbalance_phase``  at most 10 deg  met: 6.47 deg at worst, at ``ff_high_cold_hv``, 5.41 deg at worst over the sign-off corners
``area``             at most 50000   missed: 57477 um2, the bounding box of ``python -m lauwin.layout.lna`` run on a copy of ``lna.param`` with the candidate's values (the ten extra ``Cin`` units add a column), where the first cut's box is 45359 um2, the figure that signoff printed for it. That layout was not run through DRC or LVS.
===================  ==============  =================================================================================

After extraction the stretch rows of the first cut stand as ``signoff/pending`` lists them (``lauwin:stretch:nf`` 6.45 dB, ``lauwin:stretch:imbalance-gain`` 2.20 dB). IIP3, phase and area met there.

What the study shows
--------------------

On the schematic the candidate holds every binding row at the eight sign-off corners, at the five kept crossings and at the other nine crossings, and over 40 mismatch samples at tt. Its NF margin at its worst corner, ``ss_low_hot_lv``, is 0.041 dB, 2.7 of its own NF spreads.

That is far less than the 0.9 dB that the probe of the earlier session reached. The two are not the same question. The probe searched loads, bias and the replica ratio at the five corners of the specification alone, where NF bound at ``ss_hot``. The crossings added ``ss_low_hot_lv``, which reads about 0.4 dB more NF than ``ss_hot`` at the same point (5.09 against 4.70 dB at the start), and ``ff_high_hot_lv``, where S11 binds against the very changes that buy NF. At the candidate ``ss_hot`` keeps 0.41 dB of NF and ``ss_low_hot_lv`` only 0.04 dB.

The study cannot reach more NF margin than the layout closure measured as its penalty plus three Monte Carlo spreads. With the penalty of 0.43 to 0.54 dB at the first window's pick (``doc/lna.rst``) and the candidate's NF spread of 0.015 dB, the schematic needs about 0.54 + 3 x 0.015 = 0.59 dB of NF at its worst corner, and it has 0.041 dB. S11 is in the same state: the extraction cost 0.50 to 1.31 dB of S11 at that pick, so the schematic needs about 1.31 + 3 x 0.032 = 1.41 dB, and it has 0.24 dB at ``ff_high_hot_lv``. After extraction the candidate would miss both rows at the crossings' corners, NF at ``ss_low_hot_lv`` near 5.5 dB if the pick's penalty holds there. That is an estimate from the penalty table, not an extracted run.

The moves have not converged, so more passes may add some margin, but the second and third passes show its scale: the three kept moves that opened and widened the window raised NF's best margin over it from 0.026 dB (step 02) to 0.167 dB (step 10), hundredths to a tenth of a dB a move against the 0.55 dB that is missing, and the third pass's kept move traded NF margin for score once the supply row bound. The next issue decides between:

- more current within the supply row: idd keeps 0.31 mA at ``ff_cold``, about 20 uA more CS pin current at the candidate's replica ratio of 14;
- another floorplan, to bring the layout's NF and S11 penalties down (the ``Mcs`` gate path and the capacitance at ``x``);
- a change to the circuit, which is an architecture change and needs its review first: the Miller capacitance of ``Mcs`` at ``x`` sets the S11 side of the window (``ff_high_hot_lv`` at 1 GHz), and a cascode on ``Mcs`` would cut it;
- or three recorded attempts, after which the NF row stays printed as unmet with the best figure.
