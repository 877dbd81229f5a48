LNA design study on the schematic
================================

This page applies the design-window method of "Design-Window Methodology for Inductorless Noise-Cancelling CMOS LNAs", Section IV, to our CG-CS balun (``doc/lna.rst``). It runs the crossings of the corners first. Then it moves the scenario from the first cut's, one variable at a time as the paper's Fig. 4 does, and keeps a move only when the window's score grows (Figs. 6 to 8). Last, it draws the final scenario's window over both pairs of main variables. Every figure here is a schematic figure of ``build/netlist/lna.spice`` with the sizes of ``designs/lna/lna.param`` and the scenario named beside it. The study does not change ``lna.param``. The window after layout, the pick and the block's sign-off come with the next issue. Every file under ``doc/study/`` is a copy of a run's output, and ``doc/study/README.rst`` names the command that made each one.

The design in a few lines
-------------------------

The source drives node ``x``, the source of ``Mcg``, through ``Cin``. ``Mcg`` sets the 50 ohm match, and its drain load ``Rcg`` gives the in-phase output ``outp``. ``Mcs`` senses ``x`` through ``Cc`` and drives ``outn`` across ``Rcs``. The channel noise of ``Mcg`` reaches both outputs in phase, so it cancels in the differential output when g_mCS R_CS = R_CG (1/R_S + 1/R_B) (the paper's Section II). ``Rb`` takes ``Mcg``'s DC current from ``x`` to ground. Both stages are biased by diode-connected replicas. ``Mbg`` has ``nf_bg`` fingers and ``Rbr`` in its source, ``Mbs`` has ``nf_bs`` fingers, and each branch carries about N = nf_cg / nf_bg or nf_cs / nf_bs times its pin current (8 in ``lna.param``).

Two rows pull the design apart, and they bind where the passives go the other way from the transistors:

- NF binds hot, with slow transistors and low passives: ``ss_low_hot_lv`` (ss, low resistors and capacitors, 1.71 V, 125 C). The pin currents stay put over the corners while g_mCS falls with the mobility, so the cancellation condition is missed and part of ``Mcg``'s noise comes through. The low ``Rcs`` and ``Rcg`` give less gain over their own noise as well. NF wants a wide ``Mcs`` with plenty of current.
- S11 binds at the top of the band (1 GHz) with fast transistors and high passives: ``ff_high_hot_lv`` (ff, high resistors and capacitors, 1.71 V, 125 C). The input node carries the gate capacitance of ``Mcs`` through ``Cc``, raised by the Miller effect of the CS stage's gain, and the high ``Rcg`` raises the input resistance, R_in = (R_CG + r_o) / (1 + g_m r_o). S11 wants a narrow ``Mcs``.

The sparam bench's ``zin.txt`` at ``ff_high_hot_lv`` with ``cin_n`` 35 and W_CS 450 um, W_CG 175 um (a point of step 01 of the first pass below, ``build/moves/runs/sparam-ff_high_hot_lv``) shows it. Z_in runs from 78.7 - 25.5j ohm at 300 MHz (S11 -10.67 dB) to 53.6 - 35.9j ohm at 1 GHz (-9.65 dB). The admittance at 1 GHz, 12.9 + 8.6j mS, is a shunt capacitance of about 1.4 pF across 78 ohm, so the band's top edge is set by the capacitance at ``x``, not by ``Cin``.

The layout adds to both rows. At the first window's pick the extraction with wire resistance cost 0.43 to 0.54 dB of NF and 0.50 to 1.31 dB of S11 over the five corners (``doc/lna.rst``, Extraction penalty). The schematic margin that the next issue needs is therefore about 0.54 + 3 x 0.018 = 0.60 dB of NF and 1.31 + 3 x 0.091 = 1.58 dB of S11, with the spreads of the start's Monte Carlo below.

Crossings
---------

``lauwin crossings STUDY --point ... -j N --out DIR`` runs every bench of the study once on the schematic at the specification's corners and at every crossing of ``designs/lna/crossings.toml``. The crossings are the plan's (``../shared/architecture.md``, Verification): ss with low passives and ff with high passives, each at -40 and 125 C and at 1.71 and 1.89 V, ff with low passives at 125 C and 1.71 V, ss with high passives at -40 C and 1.89 V, and tt with both pin currents 10 % low and 10 % high. Their headers come from ``lauwin.spice.corner_header``, the builder of the sign-off headers. ``tests/test_corners.py`` first checks that it reproduces, line for line, the header that ``signoff sim`` writes at each corner of ``signoff/lna.toml``. It then adds the crossings without a bias factor to a scratch copy of the configuration, has ``signoff validate`` accept them and compares their headers the same way. The bias crossings have the tt header, and ``tests/test_crossings.py`` checks one against a deck with its pin currents edited by hand.

The table gives NF and S11 at the three points where the crossings ran: the first cut (``lna.param``, W_CS 240 um, W_CG 80 um), the first window's pick (W_CS 420 um, W_CG 175 um, ``doc/window.rst``) and the start of this study (W_CS 450 um, W_CG 175 um, the best point of the start's window below). ``!`` marks a miss. No other row misses at any of them. The full tables, every row at every corner, are ``doc/study/crossings_first_cut.txt``, ``crossings_first_pick.txt`` and ``crossings_start.txt``.

================  ===========================  ========  ========  ========  =========  =========  =========
Corner            Conditions                   NF (dB)                         S11 (dB)
----------------  ---------------------------  ----------------------------  -------------------------------
\                 \                            first cut first pick start     first cut  first pick start
================  ===========================  ========  ========  ========  =========  =========  =========
tt                tt, typical, 1.8 V, 27 C     4.14      3.56      3.52      -13.11     -11.61     -11.39
ss_cold           ss, high, 1.71 V, -40 C      3.47      2.93      2.88      -13.87     -11.38     -11.14
ss_hot            ss, high, 1.71 V, 125 C      5.48!     4.76      4.70      -11.80     -11.44     -11.26
ff_cold           ff, low, 1.89 V, -40 C       3.14      2.64      2.59      -14.49     -11.72     -11.53
ff_hot            ff, low, 1.89 V, 125 C       5.03!     4.45      4.42      -11.99     -11.62     -11.44
ss_low_cold_lv    ss, low, 1.71 V, -40 C       3.81      3.28      3.23      -14.29     -12.02     -11.76
ss_low_cold_hv    ss, low, 1.89 V, -40 C       3.77      3.23      3.18      -14.35     -11.93     -11.68
ss_low_hot_lv     ss, low, 1.71 V, 125 C       5.86!     5.14!     5.09!     -12.55     -12.18     -11.96
ss_low_hot_hv     ss, low, 1.89 V, 125 C       5.77!     5.07!     5.01!     -12.62     -12.16     -11.92
ff_high_cold_lv   ff, high, 1.71 V, -40 C      2.86      2.39      2.36      -13.04     -11.07     -10.88
ff_high_cold_hv   ff, high, 1.89 V, -40 C      2.80      2.32      2.29      -13.66     -11.20     -11.00
ff_high_hot_lv    ff, high, 1.71 V, 125 C      4.92      4.37      4.35      -9.57!     -9.55!     -9.43!
ff_high_hot_hv    ff, high, 1.89 V, 125 C      4.75      4.20      4.18      -10.16     -10.01     -9.88!
ff_low_hot_lv     ff, low, 1.71 V, 125 C       5.18!     4.60      4.57      -11.51     -11.34     -11.17
ss_high_cold_hv   ss, high, 1.89 V, -40 C      3.42      2.88      2.83      -13.97     -11.34     -11.10
tt_bias_low       tt, pin currents x 0.9       4.20      3.61      3.56      -12.76     -11.63     -11.41
tt_bias_high      tt, pin currents x 1.1       4.09      3.52      3.48      -13.38     -11.55     -11.33
================  ===========================  ========  ========  ========  =========  =========  =========

Commands: ``lauwin crossings designs/lna/study.toml -j 4 --out build/crossings/first_cut``, the same with ``--point nf_cs=84,nf_cg=35 --out build/crossings/first_pick`` on the sources of commit b576b87, and with ``--point nf_cs=90,nf_cg=35 -j 2 --out build/crossings/start`` on those of commit 25fb63d, which had made three crossings sign-off corners (its table calls them spec).

Five crossings miss a row, and each is now kept (``kept = true`` in ``crossings.toml``), so it is a corner of every study that names that file:

- ``ss_low_hot_lv``, ``ss_low_hot_hv`` and ``ff_low_hot_lv`` miss NF. They are ``[[corner]]`` tables of ``signoff/lna.toml`` as well (``signoff validate signoff/lna.toml`` accepts them), so sign-off holds every row there after extraction. Their NF misses fall under the pending row ``lna:spec:nf``. A kept crossing that is a sign-off corner runs once, as that corner.
- ``ff_high_hot_lv`` and ``ff_high_hot_hv`` miss S11. S11 has no pending row, and the first cut's layout, which CI signs off, misses S11 at ``ff_high_hot_lv`` on the schematic already, so a sign-off corner there would fail CI on a row that no pending row may cover. Both stay listed under ``lauwin:study:crossings`` with their figures, until the block is redrawn at a pick that holds them.

``ff_high_hot_hv`` passed at the first cut and at the first pick and missed only at the start's point. It was kept after the first pass of moves had begun, so that pass ran without it and the second pass holds it. At every point of this page it reads about 0.4 dB better than ``ff_high_hot_lv``, which therefore sets the S11 margin.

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

SECOND_PASS

Windows
-------

WINDOWS

The candidate
-------------

CANDIDATE

Stretch rows
------------

STRETCH

What the study shows
--------------------

CONCLUSION
