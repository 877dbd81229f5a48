Window sweep speed
==================

A window study runs each bench at each corner over a grid of hundreds of points, so the cost of one point decides whether a full window is affordable. ``lauwin.spice.sweep`` keeps an ngspice process alive over many points. Each worker is one ngspice process with one thread in its own folder (``worker1``, ``worker2`` and so on under the sweep's folder), with signoff's start-up settings in a ``.spiceinit`` there and ``SPICE_USERINIT_DIR`` pointing at it. It loads the corner header, the netlist and the bench once and then walks its share of the points. For each point it sets the parameters with ``alterparam``, rebuilds the circuit with ``reset``, runs the bench's own control lines inside the point's folder and then destroys every plot. The last step matters because ngspice numbers new plots on from those left over, so without it the noise bench's ``setplot noise1`` would read the first point's noise at every point.

Setting parameters
------------------

ngspice keeps the deck as it was read, ``alterparam`` edits one ``.param`` in that copy and ``reset`` evaluates the edited deck again. The runner sets each name in every scope that defines it.

===================  =========================================  ==================================
Parameter            Defined in                                 Set with
===================  =========================================  ==================================
sizes (``nf_cs``)    ``.param`` lines of ``.subckt lna``        ``alterparam lna nf_cs = 40``
bias currents        ``lna.param``, included by the bench       ``alterparam i_cs_bias = 0.0002``
bench parameters     the bench's own ``.param`` lines           ``alterparam pin_dbm = -20``
===================  =========================================  ==================================

Because the benches include ``lna.param`` at the top level, the sizes are defined there too, and the subcircuit's own copies shadow them. The bias currents likewise have unused copies in the subcircuit. Setting both copies of a name costs nothing and leaves no doubt about which one the circuit reads. The twotone bench's own ``alterparam pin_dbm`` and ``reset`` keep the sizes set before them, since all of them edit the same stored deck.

A name that no deck defines is refused before anything runs, because ngspice only prints an error for it and simulates the old value. A parameter that the netlist uses as a multiplier (``m=nf_cs``) must be a whole number, and ``tests/cases/sweep_fingers.sp`` reads the multiplier of ``Mcs`` and ``Mcg`` back from the kit device to show that each point gets its own. Every point must set the same names, because a name left out would keep the previous point's value.

Points, logs and resume
-----------------------

Each distinct point gets a folder ``points/KEY`` that holds the bench's data files, ``point.log`` and ``done.json``. The worker echoes ``@@lauwin begin KEY`` and ``@@lauwin end KEY`` around each point, and ``point.log`` is the worker's log between the two marks, so errors and printed figures belong to the right point. The key is a hash of the netlist, the bench, the files the bench includes, the corner header, the seed, the start-up settings and the point's values. A later call with the same inputs finds ``done.json`` and runs only the points without one, while a change to any input changes every key and runs everything again. Figures are read from the stored files on every call, so a fixed extractor needs no new simulation. Outcome's ``log`` is the point's own log, which later runs of the same folder do not overwrite.

============================================  ===========================================  ==================
Event                                         Outcome                                      Kept for resume
============================================  ===========================================  ==================
ngspice prints an error within a point        failed, first error line and log path        yes
the extractor raises or gives NaN             failed                                       read again
a study bench prints no figure, or one twice  failed                                       read again
the worker process dies                       the point failed, the rest "not run"         no
the deck takes over 300 s to load             the worker is killed, as above               no
a point runs over 300 s                       the worker is killed, as above               no
the deck does not load                        every point of the worker failed             no
============================================  ===========================================  ==================

Note that a point whose netlist no longer parses leaves ngspice without a circuit. With ``nf_cs = 0`` the kit device gets a NaN ``delvto``, ngspice drops the circuit, ignores the next ``alterparam`` and brings the same broken deck back at the next ``reset``, so every later point would fail too. The runner therefore ends a walk after any point with an error and starts a new process for the points left, at the cost of one model load for each failed point. A point that only fails to converge would not need this, but we do not rely on telling the two apart.

Speed
-----

``make bench-window`` runs a 5 by 5 grid (``nf_cs`` of 32 to 64 in steps of 8, ``nf_cg`` of 8 to 24 in steps of 4) at tt on the op, ac and noise benches. It runs the grid once through ``sweep`` with one worker and once with a fresh ngspice process for every point and bench, with the values written into copies of the netlist and ``lna.param`` (``lauwin.bench_window.fresh``). Both ways use the same extractors, and the target fails if any figure differs by more than 1e-6 relative. The result below was taken on a machine where ``nproc`` prints 8, on Wed Dec 23 07:03:27 UTC 2026, with other jobs sharing the machine (load average about 2).

::

    $ make bench-window
    window speed at tt: 5 x 5 grid of (nf_cs, nf_cg), benches op, ac, noise, 75 runs, one worker
    sweep      3.94 s    52.5 ms a run
    fresh     23.70 s   316.1 ms a run
    ratio       6.0

The batch runner is 6 times faster here, well short of the 20 we aimed for (an earlier run the same morning gave 5.7). On this machine a fresh process costs about 0.3 s a run, not the 3.4 s we had expected. Of that, about 0.17 s goes into reading the model header and most of the rest into building the circuit. A ``reset`` costs 35 to 40 ms because ngspice evaluates the whole deck again, and nearly all of it goes into expanding the kit subcircuits of the block's twelve devices (the same header with a single resistor resets in about 4 ms). The analyses themselves take a few milliseconds. The ratio therefore cannot pass about 8 however large the grid, unless the cost of ``reset`` comes down. The benchmark is not a test, and no test checks a time.

The same comparison on two points at ss_hot, with ``rcg_l`` swept as well, gave identical figures on the sparam and twotone benches. ``tests/test_sweep_twotone.py`` makes the twotone comparison a test. Two points at tt that differ in both widths and both bias currents, swept with one worker and with two, and one point at ff_cold must give the figures of fresh runs to 1e-6. Every stored record must hold exactly 1024 samples, and a point run after another in one worker must give the figures it gives alone, so the ``pin_dbm`` that the bench's own loop leaves behind reaches no later point.

Window run time with and without twotone
----------------------------------------

Until commit 8cbf40f a twotone run was a 520 ns transient at 10 ps steps for each of three tone levels, which cost far more than the small-signal benches. We ran the LNA's study as it stood at commit bdf9b7b (benches op, ac, sparam, noise and saturation, the rows s11, gain, nf, f3db and idd, limits from ``signoff/lna.limits.toml``) from a copy with its paths made absolute, and a second copy with the twotone bench added and the six binding rows, iip3 included. Both ran 31 by 31 points at the five corners with four workers::

    $ nice -n 5 /usr/bin/time -v .venv/bin/lauwin window /tmp/a2/study_plain.toml -j 4 --out /tmp/a2/out_plain
    $ nice -n 5 /usr/bin/time -v .venv/bin/lauwin window /tmp/a2/study_twotone.toml -j 4 --out /tmp/a2/out_twotone

They ran on Wed Dec 23 2026 from 14:17 and 14:22 UTC, on the working tree over commit bdf9b7b, on a machine where ``nproc`` prints 8 (AMD EPYC) and which other jobs shared. The load is the one-minute load average, sampled every 30 s.

================  ======  ========  ====================  ====================
Study             Runs    Wall      CPU (user + system)   Load while it ran
================  ======  ========  ====================  ====================
without twotone   24,025  2:18      538 s + 24 s          2 to 4
with twotone      28,830  1:03:49   14,762 s + 531 s      0.4 to 9.6, mean 4.8
================  ======  ========  ====================  ====================

From the times of the stored results, twotone alone took 3,684 s of the second run for its 4,805 runs, 767 ms a run with four workers or about 3.1 s of one worker a run (2.9 s at tt, 3.2 s at ff_hot). The other benches cost about 23 ms of one worker a run, so one twotone run costs as much as some 130 others, and twotone takes 96 % of a window that runs it.

The second run finished its sweeps and then stopped with a Python error while writing its report, because ``lauwin/report.py`` had been changed in the working tree while it ran. Its report comes from a rerun of the same study on the working tree of 15:28 UTC (``--out /tmp/a2/report_twotone``, a folder stamped for the study with the stored runs moved into it), which took every point from the stored results in 54 s. The window is the same 172 points as without twotone, because IIP3 holds at every point that was measured. IIP3 is least at the largest W_CS and smallest W_CG at three corners (figures from the rerun's ``window.csv``, since the report gives only each row's best margin):

=======  =================  ===================  ======================
Corner   Least IIP3 (dBm)   At (W_CS, W_CG)      Least in the window
=======  =================  ===================  ======================
tt       3.13               420 um, 40 um        3.67 dBm
ss_cold  1.87               420 um, 40 um        2.81 dBm
ss_hot   0.81               420 um, 40 um        1.69 dBm
ff_cold  -0.36              210 um, 40 um        0.82 dBm
ff_hot   1.18               420 um, 90 um        1.18 dBm
=======  =================  ===================  ======================

Note that 14 twotone points at ff_hot failed, all at W_CS 120 to 160 um and W_CG 115 to 135 um, outside the window. The product at 930 MHz there rises 3.50 to 3.84 dB/dB from -30 to -25 dBm, past the extractor's 3.5, so these points have no IIP3 (the ff_hot figure above is over the other 947). That report counted a failed point against every row, so every row's share at ff_hot read 98.5 %. Since commit f2f5fe6 a failed run voids only the rows of its own testbench, so only IIP3 loses those points, and they stay out of the window. The slope check is the extractor's and is kept, so a window with these widths at ff_hot shows them as failed runs, not as an IIP3 figure.

Twotone bench cost
------------------

The twotone bench runs -30 and -25 dBm a tone at every point. It adds -20 dBm only when the larger product at -30 dBm stands less than 20 dB above the floor, and -40 and -35 dBm only when that product rises outside 2.5 to 3.5 dB/dB from -30 to -25 dBm. Each level is a 520 ns transient with a 10 ps maximum step, recorded from 420 ns. Before commit 8cbf40f every point ran -30, -25 and -20 dBm, so a corner whose slope holds now costs two transients instead of three.

We also tried a maximum step of 13.950892857 ps, a seventh of the sample step, and did not keep it. Both steps ran on the extracted netlist, each under signoff's own header for the corner. ``doc/study/twotone_check.py`` writes the bench, or a single level of it with another start, into a copy of the run folder that ``signoff sim`` left for the op bench, runs ngspice there in one thread and reads the records with ``lauwin.measure.twotone``::

    signoff extract signoff/lna.toml
    signoff sim signoff/lna.toml op --corner C --samples 0
    .venv/bin/python doc/study/twotone_check.py HEADER BENCH OUT
    .venv/bin/python doc/study/twotone_check.py HEADER BENCH OUT --level 40 --start 420 --step 10p
    .venv/bin/python doc/study/twotone_check.py HEADER BENCH OUT --level 40 --start 1680 --step 10p

``HEADER`` is a copy of ``build/signoff/lna.sim.op/spec/op/C/run.sp`` with its ``cells.spice``, and ``BENCH`` is ``designs/lna/benches/twotone.sp`` as it was at commit 6ef248b (three levels) or as it is since the merge dd1dce4 (the levels above). For the 13.95 ps rows the new bench carried that step in its ``tran`` line, and the single-level runs took it from there without ``--step``. They ran on Thu Dec 24 2026 from 04:06 to 05:20 UTC, on the working tree over commit 1a0d3b3 (6ef248b merged into the twotone work, with the schematic, layout and ``lna.param`` of 6ef248b), two at a time, on a machine where ``nproc`` prints 8 and other jobs kept the load average at 7 to 8.

Each cell gives IIP3 in dBm and, in parentheses, how far the larger product stands above the floor in dB:

=========  ========  =========  ================  ================
Level      Start     Max step   ff_cold           ss_hot
=========  ========  =========  ================  ================
-30 dBm    420 ns    10 ps      0.775 (63.2)      5.857 (49.9)
-30 dBm    420 ns    13.95 ps   0.793 (58.2)      5.839 (44.3)
-30 dBm    1680 ns   10 ps      not run           5.844 (46.9)
-25 dBm    420 ns    10 ps      0.603 (68.9)      5.827 (58.0)
-25 dBm    420 ns    13.95 ps   0.585 (65.6)      5.844 (54.5)
-40 dBm    420 ns    10 ps      0.823 (43.1)      5.984 (28.8)
-40 dBm    420 ns    13.95 ps   0.818 (38.3)      6.060 (23.4)
-40 dBm    840 ns    10 ps      0.901 (32.4)      6.398 (18.0)
-40 dBm    1680 ns   10 ps      0.734 (40.1)      5.818 (26.9)
-40 dBm    1680 ns   13.95 ps   0.758 (32.7)      5.690 (19.6)
=========  ========  =========  ================  ================

The longer step keeps IIP3 at -30 and -25 dBm within 0.02 dB of the 10 ps bench, but it raises the floor by 3 to 6 dB at every level, and the floor rises about 1 dB/dB with the tones while the products rise 3. At -40 dBm at ss_hot, where this sizing's products sit lowest, it moves IIP3 by 0.076 dB at 420 ns and by 0.128 dB at 1680 ns, past the 0.05 dB we allowed, and at 1680 ns its product is only 19.6 dB above the floor, so the extractor would refuse the figure. The lower levels run where IIP3 is hardest to read, so the step stays at 10 ps.

With the 10 ps step, recording from 1680 ns instead of 420 ns moves IIP3 at -30 dBm at ss_hot by only 0.014 dB. At -40 dBm it moves IIP3 by 0.089 dB at ff_cold and by 0.166 dB at ss_hot, but not steadily: from 840 ns IIP3 reads 0.078 dB and 0.413 dB above its figure from 420 ns, and the product's clearance goes from 43 to 32 to 40 dB at ff_cold and from 29 to 18 to 27 dB at ss_hot. A floor 18 dB below the product can move IIP3 by up to 0.5 dB and one 32 dB below by up to 0.1 dB, so at these corners and the sizes of ``lna.param`` the -40 dBm figure is set by the floor, not by the settling, and the settling cannot be judged from it. The plan's probe point had 420 ns within 0.04 dB of 1680 ns at -40 dBm. The headers set no ``reltol``, so ngspice runs at its default of 1e-3, and the floor of these records stands 115 to 125 dB below the tones. We have left the settling and the tolerances as they were. Note that neither corner runs the lower levels, because the slope holds at -30 and -25 dBm at both.

The bench's records at -30 and -25 dBm are the same with and without the levels that it now leaves out, so its figures at these two corners are those of the three-level bench to the last digit. One corner's twotone run took 577 s at ff_cold and 619 s at ss_hot with the three-level bench, and 373 s at ff_cold with the new one (282 s and 291 s with the 13.95 ps step). A corner whose slope is off runs four levels, about a third more than the three-level bench.

Twotone bench on the cascoded block
-----------------------------------

The cascoded block has 222 transistor fingers against 72, and its extracted netlist 9,773 wire resistors against 2,971. One level of the twotone bench took about 20 minutes a corner on it with ngspice's default solver, so ten corners at two levels would have taken over three hours on two cores. The bench now sets ``.options klu``. KLU factors the extracted matrix (2,582 equations) about four times faster and gives the same waveforms. The noise analysis does not run under KLU in ngspice 45, so only the twotone bench uses it.

The check ran ``doc/study/twotone_check.py`` on the extracted netlist at the first sizing with ``Rg`` at 5 kohm (commit 5479284 and its working tree), under signoff's own op header for each corner, with the bench of commit e6ced6b (default solver) and the bench with KLU, both recording from 420 ns at a 10 ps maximum step:

=========  ==================  ==================  =====================
Corner     Default solver      KLU                 Wall time
=========  ==================  ==================  =====================
ff_cold    1.3222173 dBm       1.3222175 dBm       2,325 s against 573 s
ss_hot     0.3519169 dBm       0.3519164 dBm       2,496 s against 582 s
=========  ==================  ==================  =====================

The records at -30 and -25 dBm agree to 1e-6 dB in IIP3 and 1e-5 dB in the products. Six such runs shared the eight cores of this machine, so the times are longer than in a pinned CI run.

A shorter record start was tried as well and not kept. ``Rg`` went from 20 to 5 kohm, which takes the time constant of the ``Mcs`` gate bias from 316 to 79 ns. On the extracted block, IIP3 at -30 dBm from 200 ns is within 0.015 dB of the figure from 800 ns (0.338 against 0.353 dBm at ss_hot, 1.306 against 1.308 dBm at ff_cold). At -40 dBm the two starts differ by 0.06 dB at ff_cold and 0.11 dB at ss_hot, but the products there stand only 26 to 28 dB above the floor, so the floor and not the settling sets that difference, as it did on the first circuit. On the schematic at tt, IIP3 at -30 dBm reads 1.088, 1.255, 1.310, 1.332, 1.335 and 1.335 dBm from 100, 200, 300, 500, 800 and 1500 ns. What stopped the change was the bench's own check. Recording from 200, 300 or 350 ns, the stand-in cubic with a seventh-order term (``tests/cases/cubic_seventh.sp``) reads 1.138 dBm at -40 dBm against its intercept of 1.237 dBm, past the 0.05 dB that ``tests/test_measure_twotone.py`` allows, and from 420 ns it holds. The stand-in has no slow node, so the shift comes from where the solver's time points fall against the record's samples, which is the same floor. The batch runner at tt also moved to 0.13 dB from the plain deck of ``tests/test_window_agreement.py``. So the bench keeps its 420 ns start and 10 ps step, and ``Rg`` stays at 5 kohm because the bias is then settled well before the record starts.
