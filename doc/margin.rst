Operating point
===============

Inside the window every point meets every row at every corner, but not with the same room. ``lauwin pick`` chooses the point whose nearest limit is farthest away in units of that row's own spread. The margin of a point for a row at a corner is the row's signed distance to its limit divided by the standard deviation of the row's figure over a mismatch Monte Carlo. The score of a point is the least margin over the study's rows and corners, and the pick is the point of greatest score. A figure that spreads more therefore needs more room, and the pick is generally not the window's centre. Only points where every design row of the study also holds at every corner can be picked, which keeps both input devices of the LNA at least 100 mV into saturation. The bias-pin headroom rows of ``signoff/lna.toml`` are window rows, so they have a margin and a spread like the others.

The spread comes from 40 mismatch samples at tt with seeds 1 to 40, drawn as signoff draws its mismatch samples (``lauwin.montecarlo``, checked sample by sample against ``signoff sim --samples 3``). Process variation is covered by the corners, so it is not counted twice. The spread is taken as constant over the window. The first Monte Carlo runs at the window's centre, the pick is made, and the Monte Carlo runs again at the pick. The loop stops when the pick lies within one grid step of the point where the last Monte Carlo ran, and after three runs at most, and the report says which.

Usage
-----

``lauwin pick designs/lna/study.toml`` runs the window (from the sweep cache when ``make window`` ran before), the Monte Carlo loop and the pick, and writes ``pick.txt``, ``pick.png`` and ``pick.toml`` to ``build/window/``. The report names the binding rows that the study leaves out and the sides of the grid that the window touches, and it says whether the pick lies on an edge of the grid. A pick on an edge may not be the best point, because a better one can lie past the grid, so we widen the grid on that side and pick again. Spreads are printed as differences, in dB for a row in dBm. The plot shows the window over every corner with the same ticked and labelled isolines as ``lauwin window`` (``doc/window.rst``), the score contours, the centre, the pick and the nominal sizes of ``lna.param``. ``make mc`` then runs a larger Monte Carlo at the pick (``MC_SAMPLES``, default 200, fixed seeds) and writes a table like Table 2 of "Design-Window Methodology for Inductorless Noise-Cancelling CMOS LNAs" (mean, standard deviation, limit and yield of each row, and the yield over all of the study's rows) to ``build/mc/``. ``make mc MC=process`` adds the kit's process variation, for a yield that compares with the paper's.

The LNA's pick at the first cut
-------------------------------

``lauwin pick designs/lna/study.toml -j 6`` on the sources of commit de10bca, which added this page, over the window of ``doc/window.rst`` (report ``doc/study/lna_pick.txt``, plot ``doc/study/lna_pick.png``) settled after three Monte Carlo runs.

=====  ========================  ========================  ========  ============
Run    Monte Carlo at            Pick                      Score     Move (steps)
=====  ========================  ========================  ========  ============
1      W_CS 380 um, W_CG 145 um  W_CS 420 um, W_CG 185 um  +15.57    8
2      W_CS 420 um, W_CG 185 um  W_CS 420 um, W_CG 170 um  +15.40    3
3      W_CS 420 um, W_CG 170 um  W_CS 420 um, W_CG 175 um  +15.36    1
=====  ========================  ========================  ========  ============

The pick is W_CS 420 um and W_CG 175 um (``nf_cs = 84``, ``nf_cg = 35``), with a score of 15.4 standard deviations set by idd at ff_cold, and NF at ss_hot close behind at 15.7. The window's centre, W_CS 380 um and W_CG 145 um, scores 7.6, set by NF at ss_hot. The pick sits on the grid's upper W_CS edge, so the study's grid must grow before the pick can be trusted as the best point. The report of that run does not say so itself, because the report format has changed since, and the run judged the five rows of the window then, without IIP3 and with the headroom rows as design rows. Like the window, it is a pick on the schematic, and the NF lost to wire resistance after layout is not in it yet.

``make mc MC_SAMPLES=40 JOBS=6`` at the pick, on the same sources, (table ``doc/study/lna_mc_pick.txt``) gave these rows of the study, every one of which holds in all 40 samples.

=====  =========  ===========  ==========  =========
Row    Mean       Std dev      Limit       Yield
=====  =========  ===========  ==========  =========
s11    -11.61 dB  0.027 dB     <= -10 dB   100 %
gain   21.09 dB   0.031 dB     >= 14 dB    100 %
nf     3.562 dB   0.015 dB     <= 5 dB     100 %
f3db   3.248 GHz  0.021 GHz    >= 1.5 GHz  100 %
idd    4.460 mA   0.064 mA     <= 6 mA     100 %
=====  =========  ===========  ==========  =========

The stretch row of 1 dB gain imbalance holds in 33 of the 40 samples (mean 0.95 dB). These are tt figures on the schematic.

Checks
------

``tests/test_margin.py`` runs the pick on analytic fields of x and y from 0 to 1 with rows x >= 0 (spread 1), x <= 1 (spread 3), y >= 0 (spread 3) and y <= 1 (spread 1), whose best point is (0.25, 0.75) with a score of 0.25 while the centre is (0.5, 0.5). It covers limits written with min, max and both in either order, rows and corners in either order, a point just past each limit, an empty window, a failed point, a zero spread and the loop stopping after three runs while still moving. Further tests place the pick inside the grid, on one edge and in a corner of it, and check that the report says which, that it names a binding row left out of the study, and that the plot marks the nominal sizes. Two planted patches, ``margin_minmax`` (the greatest margin taken for the least) and ``limits_sense`` (a minimum read as a maximum), are ``[[fault]]`` entries that these tests must catch.
