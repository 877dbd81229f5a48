CG-CS balun LNA
===============

The LNA is the classical noise-cancelling balun of "Design-Window Methodology for Inductorless Noise-Cancelling CMOS LNAs", Section II. A common-gate stage (``Mcg``) matches the 50 ohm source and drives ``outp`` in phase with the input. A common-source stage (``Mcs``) senses the same input node ``x`` through ``Cc`` and drives ``outn`` inverted. The channel noise of ``Mcg`` appears in phase at both outputs, so it cancels in the differential output when g_mCS R_CS = R_CG (1/R_S + 1/R_B).

Both stages are cascoded. ``Mkg`` sits between the drain of ``Mcg`` (node ``dg``) and ``outp``, and ``Mkc`` between the drain of ``Mcs`` (node ``dc``) and ``outn``. The CG cascode lowers the input resistance of the CG stage toward 1/g_mCG, because the load no longer appears at the drain of ``Mcg`` through its output resistance. The CS cascode removes the Miller capacitance of ``Mcs`` from ``x``. Both help S11 at the hot ff corners, where the first circuit could not hold S11 and NF after extraction at any sizing (``doc/study.rst``).

Each stage is biased by a diode-connected replica, and the receiver's reference sinks ``ibcg`` and ``ibcs`` into them. ``Mbg`` carries ``Rbr`` in its source, ``Rbr`` at the replica ratio times ``Rb``, so it sees the same source degeneration as ``Mcg``. The CS replica is a wide-swing cascode mirror. ``Mkbs`` sits between ``ibcs`` and the drain of ``Mbs`` (node ``dbs``) with its gate on ``vkc``, and the gate of ``Mbs`` is taken from ``ibcs``. The drain of ``Mbs`` then sits at ``vkc`` less the V_GS of ``Mkbs``, as the drain of ``Mcs`` sits at ``vkc`` less the V_GS of ``Mkc``, so the mirror holds its ratio although ``Mcs`` no longer sees ``outn``.

The cascode gates come from ``res_high_po`` dividers across the supply (``Rkg1`` over ``Rkg2`` for ``vkg``, ``Rkc1`` over ``Rkc2`` for ``vkc``), each bypassed to ``vss`` by two MIM units (``Ckg``, ``Ckc``). A divider tracks ``vdd`` and not the threshold voltage, so the saturation margin of every transistor is a design row of every study, from ``designs/lna/benches/saturation.sp``. The dividers draw about 30 uA each from ``vdd``, which counts in ``idd``. ``vkc`` sits near 0.65 vdd. A higher ``vkc`` puts ``Mkbs`` in triode at the fast corners, because its drain is only one V_GS of ``Mbs`` above ground, and a lower one leaves ``Mcs`` and ``Mbs`` too little V_DS at ss_cold.

Ports
-----

============  =========  ==================================================
Pin           Direction  Function
============  =========  ==================================================
``in``        input      RF input, DC-blocked on chip by ``Cin``
``outp``      output     CG drain, in phase with ``in``
``outn``      output     CS drain, inverted
``ibcg``      input      bias current of the CG replica (gate node of ``Mcg``)
``ibcs``      input      bias current of the CS replica (bias of ``Mcs``'s gate through ``Rg``)
``vdd``       supply     1.8 V, 1.71 to 1.89 V over the corners
``vss``       ground     substrate and signal ground
============  =========  ==================================================

Every size lives in ``designs/lna/lna.param``, which the schematic netlist and the layout generator both read. The transistors are drawn and simulated finger by finger (``W`` of one finger with ``m`` fingers). A schematic device of the total width with ``nf`` fingers picks another model bin than the drawn fingers. Written that way (commit eb759ef), the schematic drew 2.83 mA at tt in ``signoff sim signoff/lna.toml op --schematic``, where ``signoff run signoff/lna.toml`` on the extracted layout of the same sizes drew 3.73 mA (commit 86fe048). Finger by finger, the schematic draws 3.73 mA as well.

First sizing of the cascoded block
----------------------------------

==========  ==========================  ==========================
Device      Size                        Value at tt
==========  ==========================  ==========================
``Mcg``     45 fingers of 5 by 0.15 um  0.95 mA
``Mkg``     22 fingers                  gate at 0.9 vdd
``Mcs``     70 fingers                  3.97 mA
``Mkc``     70 fingers                  gate at 0.65 vdd
``Mbg``     5 fingers                   110 uA from ``ibcg``
``Mbs``     5 fingers                   280 uA from ``ibcs``
``Mkbs``    5 fingers                   gate at ``vkc``
``Rcg``     res_high_po 5.73 um         460 ohm
``Rcs``     res_high_po 5.73 um         180 ohm
``Rb``      res_high_po 2.85 um         400 ohm
``Rbr``     res_high_po 0.69 um         3.6 kohm (9 ``Rb``)
``Rg``      res_high_po 0.35 um         5 kohm
``Rkg1/2``  res_high_po 0.35 um         6 and 54 kohm
``Rkc1/2``  res_high_po 0.35 um         21 and 39 kohm
``Cin``     35 MIM units of 28 um       55.6 pF
``Cc``      16 MIM units of 22 um       15.8 pF
``Cb``      4 MIM units of 25 um        5.1 pF
``Ckg``     2 MIM units of 22 um        2.0 pF
``Ckc``     2 MIM units of 22 um        2.0 pF
==========  ==========================  ==========================

The sizing starts from the design study's candidate (``W_CS`` 350 um, ``W_CG`` 225 um, 35 units of ``Cin``, 250 and 110 uA, R_CS 270 and R_CG 380 ohm). With the cascodes in, a few ``lauwin crossings STUDY --point ...`` runs on the schematic of commit 31e4bbf over the ten sign-off corners and the other crossings moved it as follows. STUDY was a scratch copy of ``designs/lna/study_cascode.toml`` without the twotone bench, and those runs were not kept. The first ``vkc`` of 0.55 vdd left ``Mcs`` and ``Mbs`` in triode at ss_cold and ss_hot (V_DS - V_DSAT of -0.001 to 0.02 V), and 0.65 vdd gives them at least 0.14 V. NF then read 5.36 dB at ``ss_low_hot_lv``. Because the CS load has lost the shunt of ``Mcs``'s output resistance, the cancellation wants a lower R_CS, and 180 ohm took NF down by about 0.15 dB. R_CG from 380 to 460 ohm gave another 0.15 dB, as eq. (9) of the paper suggests, but only after ``Mkg`` was cut from 45 to 22 fingers. With 45 fingers the capacitance on ``dg`` took f3db under 1.5 GHz at ss_hot at 420 ohm, and the phase error rose to 10 to 19 degrees. 280 uA into ``ibcs`` gave the last 0.1 dB for 0.5 mA of ``idd``. A 16-unit ``Cc`` keeps the divider that it forms with the gate capacitance of ``Mcs`` near unity, and 24 units gained only 0.03 dB more.

The candidate kept ``Rbr`` at 8 ``Rb`` with 45 over 2 fingers, a replica ratio of 22.5. The first sizing sets ``nf_bg`` to 5 and ``Rbr`` to 9 ``Rb``, one ratio again. With 110 uA into ``ibcg``, the CG branch then carries 0.93 to 0.99 mA over the ten corners, against 0.91 to 1.03 mA with the broken ratio. Both come from ``designs/lna/benches/currents.sp`` (``mcg_ma``) run under ``lauwin.spice.corner_header`` at each corner of ``signoff/lna.toml`` by a scratch script, on the schematic netlist of commit 611447e with ``nf_bg`` and ``rbr_l`` set each way. The spread falls from 12 % to 6 % of the tt current, because the degeneration of the replica now follows that of ``Mcg`` over the resistor corners. The change is largest at the hot corners with low passives (0.99 to 1.03 mA before, 0.95 to 0.99 mA now).

``Rg`` is 5 kohm, where the first circuit had 20 kohm. With the 16-unit ``Cc`` the bias of the ``Mcs`` gate settles with Cc Rg, 316 ns at 20 kohm, and the twotone bench records from 420 ns. At 5 kohm the time constant is 79 ns, and on the extracted block IIP3 at -30 dBm recorded from 200 ns is within 0.015 dB of the figure recorded from 800 ns (``doc/window_speed.rst``). The lower ``Rg`` costs 0.04 dB of NF on the schematic (4.720 against 4.760 dB at ``ff_low_hot_lv``), because its noise current reaches ``g``.

On the schematic, ``lauwin crossings designs/lna/study_cascode.toml -j 4 --out build/crossings/cascode_first`` (``doc/study/crossings_cascode_first.txt``, commit 5479284) holds every binding and design row at the ten corners and the seven other crossings. The least margins are NF 4.760 dB at ``ff_low_hot_lv`` (0.24 dB), S11 -12.33 dB at ``ff_high_hot_lv`` (2.33 dB), f3db 2.04 GHz at ss_hot, idd 5.61 mA at ff_hot, and 0.13 V of V_DS - V_DSAT at ``Mcg`` at ss_hot. IIP3 is least at the ``ss_low_cold_hv`` crossing (-0.05 dBm), where only the 0 dBm stretch row misses.

Figures at every corner
-----------------------

The block that CI builds is the cascoded layout at the first sizing. After extraction with wire resistance, the sources of commit 5479284 give at the ten corners of ``signoff/lna.toml``:

==============  ======  =======  =====  ========  ========  ======  ============  ===============
Corner          S11 dB  Gain dB  NF dB  IIP3 dBm  f3db GHz  idd mA  Imbalance dB  Phase error deg
==============  ======  =======  =====  ========  ========  ======  ============  ===============
tt              -12.10  23.22    4.03   2.09      2.52      5.35    0.77          4.26
ss_cold         -12.51  25.08    3.28   -0.10     2.29      5.29    0.34          4.10
ss_hot          -11.33  23.29    4.96   0.35      2.06      5.31    0.69          4.92
ff_cold         -12.48  22.92    3.29   1.32      3.10      5.55    0.45          3.91
ff_hot          -10.85  20.03    5.15   4.37      2.70      5.56    0.15          4.75
ss_low_hot_lv   -11.57  21.22    5.30   3.16      2.64      5.34    0.71          4.34
ss_low_hot_hv   -11.64  21.43    5.26   2.15      2.70      5.37    0.96          4.44
ff_low_hot_lv   -10.45  19.57    5.32   4.00      2.67      5.44    0.15          4.58
ff_high_hot_lv  -9.68   21.20    5.00   1.96      2.10      5.33    0.19          4.96
ff_high_hot_hv  -10.11  21.70    4.82   2.37      2.12      5.46    0.20          5.35
==============  ======  =======  =====  ========  ========  ======  ============  ===============

The small-signal rows come from ``signoff run`` with ``--only lock,drc,lvs,pex,spec`` on a scratch copy of ``signoff/lna.toml`` without the twotone bench, and IIP3 from ``signoff sim signoff/lna.toml twotone`` on the same extracted netlist, both on the sources of commit 5479284. IIP3 is least at ss_cold (-0.10 dBm), where it misses only its 0 dBm stretch row (``lauwin:stretch:iip3``). Both headroom rows hold with at least 0.422 V (``vdd - V(ibcg)``) and 0.845 V (``vdd - V(ibcs)``), both at ss_cold. Over the 40 mismatch samples at tt, NF reads 4.00 to 4.08 dB and gain 22.97 to 23.35 dB.

NF misses its 5 dB row at four corners, by 0.32 dB at ``ff_low_hot_lv`` (``lna:spec:nf`` in ``signoff/pending``), and after extraction it also fails at four crossings that are not corners of ``signoff/lna.toml``: tt at 1.71 V and 125 C, ff with low passives at 1.8 V and 125 C, and tt with low passives at 125 C and 1.71 or 1.89 V. S11 misses its -10 dB row at ``ff_high_hot_lv`` by 0.32 dB (``lna:spec:s11``). The cascodes took the gain imbalance to 0.15 to 0.96 dB, so its 1 dB stretch row now holds, and the phase error to at most 5.35 degrees. The CG cascode's pole at ``dg`` did not raise the phase error as the plan's probe did (about 21 degrees), because ``Mkg`` has 22 fingers where ``Mcg`` has 45. The bounding box is 79,902 um² against the 50,000 um² stretch row. The MIM arrays take about half of it.

Extraction penalty at the first sizing
--------------------------------------

The penalty is the extracted figure less the schematic one on the same sources. ``python -m lauwin.layout.penalty table VALUES.csv SIM.log --config signoff/lna.toml`` pairs the ``spec/values.csv`` of ``signoff run`` with ``--only lock,drc,lvs,pex,spec`` on a scratch copy of ``signoff/lna.toml`` without the twotone bench and the printout of ``signoff sim signoff/lna.toml BENCH --schematic --samples 0`` for ``op``, ``ac``, ``sparam`` and ``noise``, both on the sources of commit 5479284. Each cell reads extracted / schematic / difference:

==============  ======================  ========================  ========================  ========================
Corner          NF dB                   Gain dB                   f3db GHz                  S11 dB
==============  ======================  ========================  ========================  ========================
tt              4.03 / 3.46 / +0.57     23.22 / 23.40 / -0.18     2.52 / 2.62 / -0.10       -12.10 / -15.81 / +3.71
ss_cold         3.28 / 2.75 / +0.53     25.08 / 25.26 / -0.18     2.29 / 2.30 / -0.02       -12.51 / -15.64 / +3.13
ss_hot          4.96 / 4.35 / +0.61     23.29 / 23.43 / -0.14     2.06 / 2.04 / +0.02       -11.33 / -14.95 / +3.62
ff_cold         3.29 / 2.78 / +0.51     22.92 / 23.21 / -0.29     3.10 / 3.46 / -0.36       -12.48 / -15.03 / +2.55
ff_hot          5.15 / 4.58 / +0.57     20.03 / 20.18 / -0.14     2.70 / 2.97 / -0.27       -10.85 / -14.12 / +3.27
ss_low_hot_lv   5.30 / 4.71 / +0.60     21.22 / 21.31 / -0.09     2.64 / 2.65 / -0.01       -11.57 / -15.23 / +3.66
ss_low_hot_hv   5.26 / 4.67 / +0.60     21.43 / 21.50 / -0.06     2.70 / 2.70 / -0.00       -11.64 / -15.35 / +3.71
ff_low_hot_lv   5.32 / 4.76 / +0.56     19.57 / 19.71 / -0.14     2.67 / 2.94 / -0.27       -10.45 / -13.49 / +3.04
ff_high_hot_lv  5.00 / 4.42 / +0.58     21.20 / 21.41 / -0.21     2.10 / 2.29 / -0.19       -9.68 / -12.32 / +2.64
ff_high_hot_hv  4.82 / 4.23 / +0.59     21.70 / 21.92 / -0.22     2.12 / 2.30 / -0.18       -10.11 / -12.99 / +2.87
==============  ======================  ========================  ========================  ========================

``idd`` moves by 0.01 to 0.05 mA. The NF penalty, 0.51 to 0.61 dB, is about that of the first circuit at the study's candidate (0.52 to 0.55 dB), and the cascoded block's schematic keeps only 0.24 dB of it. The S11 penalty is 2.55 to 3.71 dB, against 1.45 to 1.97 dB at the candidate, and it is capacitance. ``x`` carries 525 fF to ``vss`` in the extracted netlist (and 46 fF to ``dg``, which the cascode holds near AC ground). The bottom plates of ``Cin`` and ``Cc`` make 509 fF of it by Magic's met3 coefficients (12.37 aF/um² and 40.99 aF/um): the ``Cin`` array's met3 is 29,220 um² with 693 um of edge (390 fF) and the ``Cc`` array's 8,381 um² with 366 um (119 fF), read from the built GDS. So the estimate that the study's schematic runs will carry agrees with the extraction to 3 %, and the wiring and the ``x`` sheet add only about 16 fF. The rest of the ``x`` couplings in the netlist (2.44 pF to ``in`` and 0.70 pF to ``g``) lie across ``Cin`` and ``Cc`` and only add to them.

The budgeted paths, from ``python -m lauwin.layout.penalty nets`` on the same extracted netlist:

============================================  ======  ==========  =======
Path                                          Budget  Resistance  Verdict
============================================  ======  ==========  =======
``x``: ``Cin`` plates to the ``Mcg`` sources  1       0.98        within
``x``: ``Cin`` plates to ``Rb``               1       6.37        over
``x``: ``Cin`` to the ``Cc`` plates           1       0.01        within
``g``: ``Cc`` to the ``Mcs`` gates            5       9.16        over
``vss``: ``Mcs`` sources to the pin           1       0.63        within
``ibcg``: ``Cb`` to the ``Mcg`` gates         5       15.7        over
============================================  ======  ==========  =======

Values are in ohm, device pieces included. ``g`` improved from 12.3 ohm at the first cut to 9.16 ohm with 70 ``Mcs`` fingers in place of 48, and most of it is still the gate poly inside the fingers. These stay in ``lauwin:layout:wiring-budgets``.

Layout of the cascoded block
----------------------------

``Mcg``, ``Mkg``, ``Mkc`` and ``Mcs`` stand in one row inside the input pair's guard ring. Each cascode is mirrored, so that its source bar lies along the drain bar of its device, and a short met2 bridge joins them (``dg``, ``dc``). ``outp`` and ``outn`` leave from the right ends of the cascode drain bars, and the cascode gates drop to their own ``vkg`` and ``vkc`` tracks below the row. ``Mkbs`` stands beside ``Mbs`` in the same way inside the CS replica's ring. ``Mbg`` is diode-connected in met2 over its gate bar, so its drain and gate leave as one stack. ``Rkg1`` and ``Rkc1`` stand with the load resistors and ``Rg``, ``Rkg2`` and ``Rkc2`` with ``Rb`` and ``Rbr``. ``Cb``, ``Ckg`` and ``Ckc`` form a column right of ``Cc`` with their bottom plates joined in met3. The source and drain bars of ``Mcs`` and ``Mkc`` are sized from the mirror ratio times the bias current, times 1.1.

The project's rule deck finds the input pair behind the cascodes. The diffusions on ``outp`` and ``outn`` are now those of ``Mkg`` and ``Mkc``, so the deck follows the other side of each (not ``vss``) to ``Mcg`` and ``Mcs`` and checks that those two share one closed ring. The generator's own net check also looks at shapes of one net that do not touch, which must keep the layer's space as well. At ``w_finger`` 2 um it found the 0.245 um met3 gap between the replicas' drain and gate stacks that DRC had reported.

The generator stays clean over the range of the study and at the narrower fingers. Each case below ran ``make netlist layout rules``, ``python -m lauwin.layout.heads build/gds/lna.gds`` and ``signoff run signoff/lna.toml --only lock,drc,lvs,pex`` on a copy of ``lna.param`` (generator of commit 2730081, with ``Rg`` at 20 kohm as before commit 5479284), and the current-density check on the currents that ``python -m lauwin.layout.density --simulate`` gave for its own netlist at the ten corners (tools of commit 5479284). The range cases set ``nf_kc`` to ``nf_cs``, ``nf_kg`` to half of ``nf_cg``, ``nf_bg`` and ``nf_bs`` to an eighth of their devices and ``nf_kbs`` to ``nf_bs``, with ``Rcg``, ``Rcs`` and ``Rb`` at the value shown. The finger-width cases keep every width of the first sizing with 2.5 or 2 um fingers.

===============  ===============================  ====  ====  ====  =====  ======================  ========
Case             Fingers (cg/cs/bg/bs/kg/kc/kbs)  DRC   LVS   PEX   Rules  Current density, worst  Area um2
===============  ===============================  ====  ====  ====  =====  ======================  ========
first sizing     45/70/5/5/22/70/5                pass  pass  pass  pass   0.95                    79,902
24/8, 700 ohm    8/24/1/3/4/24/3                  pass  pass  pass  pass   0.84                    79,541
120/50, 150 ohm  50/120/6/15/25/120/15            pass  pass  pass  pass   0.72                    80,488
24/50, 700 ohm   50/24/6/3/25/24/3                pass  pass  pass  pass   0.72                    79,996
120/8, 150 ohm   8/120/1/15/4/120/15              pass  pass  pass  pass   0.88                    80,030
w_finger 2.5 um  90/140/10/10/44/140/10           pass  pass  pass  pass   0.94                    80,342
w_finger 2 um    113/175/13/13/55/175/13          pass  pass  pass  pass   0.94                    80,684
===============  ===============================  ====  ====  ====  =====  ======================  ========

Every case has all 18 resistor heads full of cuts. The area hardly moves, because the MIM arrays and the resistor rows set the outline.

The first circuit
-----------------

The sections below describe the block before the cascodes. Its figures are history, kept for the layout lessons that they carry.

First cut
~~~~~~~~~

==========  ==========================  ====================
Device      Size                        Value at tt
==========  ==========================  ====================
``Mcg``     16 fingers of 5 by 0.15 um  about 1.0 mA
``Mcs``     48 fingers of 5 by 0.15 um  about 2.1 mA
``Mbg``     2 fingers                   125 uA from ``ibcg``
``Mbs``     6 fingers                   215 uA from ``ibcs``
``Rcg``     res_high_po 5.73 um         400 ohm
``Rcs``     res_high_po 5.73 um         350 ohm
``Rb``      res_high_po 2.85 um         400 ohm
``Rbr``     res_high_po 0.69 um         3.2 kohm
``Rg``      res_high_po 0.35 um         20 kohm
``Cin``     25 MIM units of 28 um       39.7 pF
``Cc``      4 MIM units of 22 um        3.9 pF
``Cb``      4 MIM units of 25 um        5.1 pF
==========  ==========================  ====================

We started at the paper's final scenario (R_CG = R_CS = 300 ohm, R_B = 500 ohm, 40 um and 120 um devices). At that point (commit 02d92f4) ``signoff sim signoff/lna.toml ac --schematic`` gave 13.0 dB of gain at ff_hot, under the 14 dB row, and ``signoff sim signoff/lna.toml op --schematic`` left only 0.190 V between ``vdd`` and ``ibcg`` at ss_hot. The node ``ibcg`` sits at I_CG R_B + V_GS, and the body effect of ``Mcg`` raises V_GS to about 0.94 V at ss_hot. So the first cut widens both devices (more g_m for the same current and a lower V_GS), lowers R_B to 400 ohm, and moves R_CG above R_CS as eq. (9) of the paper suggests.

The gain imbalance is a stretch row that this cut misses. With R_B finite the CS stage must give more gain than the CG stage for the noise to cancel (g_mCS R_CS = 9 for cancellation, against g_mCG R_CG = 7 at an exact match with g_mCG = 1/R_S - 1/R_B = 17.5 mS), so the two outputs differ by about 2 dB. The window study will weigh this against the noise figure.

Figures after extraction
------------------------

Sign-off simulates the netlist that Magic extracts from the layout. The first cut was extracted with capacitance only, and its ``signoff run`` ended SIGNOFF OPEN. DRC, LVS and extraction passed while the rows listed in ``signoff/pending`` stayed open, so the block was not signed off. It is now extracted with wire resistance as well (``parasitics = "rc"``), because a few ohms in ``x``, in the gate path of ``Mcg`` or in the source of ``Mcs`` add noise that a capacitance-only extraction hides.

With capacitance only, from ``signoff run signoff/lna.toml --only lock,drc,lvs,pex,spec`` on the tree of commit 2286eab with the benches' own ``.param vdd`` removed (``spec/values.csv`` of that run). These are the figures of the first cut at commit 750d2df to the printed digits.

=======  =======  ========  ======  ============  ===============  ==========  ==========
Corner   Gain dB  f3db GHz  idd mA  Imbalance dB  Phase error deg  vdd-ibcg V  vdd-ibcs V
=======  =======  ========  ======  ============  ===============  ==========  ==========
tt       20.45    3.56      3.48    2.03          5.79             0.574       1.060
ss_cold  21.95    3.10      3.22    1.91          6.80             0.371       0.902
ss_hot   20.48    2.64      3.20    1.56          8.83             0.391       0.973
ff_cold  21.62    4.89      4.00    1.80          2.57             0.774       1.185
ff_hot   18.49    4.28      3.95    1.76          4.01             0.779       1.232
=======  =======  ========  ======  ============  ===============  ==========  ==========

The least gain over the 40 mismatch samples at tt was 20.29 dB (sample 21).

With wire resistance, from ``signoff run signoff/lna.toml`` on the same sources with ``parasitics = "rc"``.

=======  =======  ========  ======  ============  ===============  ==========  ==========
Corner   Gain dB  f3db GHz  idd mA  Imbalance dB  Phase error deg  vdd-ibcg V  vdd-ibcs V
=======  =======  ========  ======  ============  ===============  ==========  ==========
tt       18.51    2.38      3.22    1.04          13.26            0.554       1.045
ss_cold  19.85    2.12      2.99    0.88          14.32            0.352       0.888
ss_hot   18.68    1.96      3.01    0.69          15.53            0.372       0.959
ff_cold  19.32    2.79      3.56    0.76          10.85            0.754       1.169
ff_hot   16.79    2.77      3.63    0.92          11.36            0.759       1.215
=======  =======  ========  ======  ============  ===============  ==========  ==========

The least gain over the 40 mismatch samples at tt is 18.39 dB (sample 21). The layout's bounding box is 40,114 um². Every binding row that is measured still holds, and so do both headroom rows. The gain row keeps 2.8 dB of margin at ff_hot and f3db keeps 0.46 GHz at ss_hot.

The wire resistance costs about 2 dB of gain and a third of the bandwidth at every corner, and the supply current falls by 8 to 11 %. The gain imbalance improves to 1.04 dB at tt, still just over the 1 dB stretch row, and the phase error grows to 15.5 degrees at ss_hot, past its 10 degree stretch row at every corner. S11, NF and IIP3 come from the sparam, noise and twotone testbenches, run by ``signoff run signoff/lna.toml`` on the same extracted netlist at commit b42ee89, which added these testbenches, and again in the clean-clone CI run of that commit.

=======  ========  ======  =========
Corner   S11 dB    NF dB   IIP3 dBm
=======  ========  ======  =========
tt       -11.28    6.19    4.29
ss_cold  -12.13    5.33    3.96
ss_hot   -10.19    7.45    4.97
ff_cold  -13.83    5.27    2.04
ff_hot   -10.32    7.24    2.09
=======  ========  ======  =========

NF misses the 5 dB row at every corner, by 2.45 dB at ss_hot. Over the 40 mismatch samples at tt it reads 6.17 to 6.23 dB. On the schematic it reads 4.14 dB at tt and 5.48 dB at ss_hot (``signoff sim signoff/lna.toml noise --corner tt --schematic`` and the same at ss_hot, on the sources of commit f234f2e, whose ``lna.param``, schematic and noise testbench are those of b42ee89), so the wire resistance adds about 2 dB. In the per-device noise summary of a scratch run of the noise testbench on that netlist at tt, one 25 ohm wire resistor of the ``Mcs`` gate net contributes 0.29 of the source's own output noise, a 30 ohm resistor of ``x`` 0.10 and two ``vss`` resistors 0.11 together, against F_T - 1 of 3.06 in all. S11 holds with 0.19 dB to spare at ss_hot, where the worst point is the 0.3 GHz band edge. In scratch runs of the twotone testbench under signoff's tt header on that netlist, IIP3 read 4.29, 4.26 and 4.17 dBm at -30, -25 and -20 dBm per tone, with IM3 slopes of 3.01 and 3.02 dB/dB.

To find where the loss comes from, we copied signoff's tt decks for this run and set the wire resistors of one net at a time to 1 milliohm. These scratch runs were not committed. With every net shorted they give the capacitance-only figures again, so the method is sound.

============  ========  =========  ======  ============  ===============
Net shorted   Gain dB   f3db GHz   idd mA  Imbalance dB  Phase error deg
============  ========  =========  ======  ============  ===============
none          18.51     2.38       3.215   1.04          13.3
``g``         18.71     2.79       3.215   1.08          6.0
``x``         19.34     2.58       3.254   0.23          11.5
``vss``       19.56     2.37       3.435   2.64          12.6
``ibcg``      18.51     2.48       3.215   1.03          16.9
``outn``      18.51     2.41       3.234   1.01          12.8
all           20.45     3.56       3.485   2.03          5.8
============  ========  =========  ======  ============  ===============

Three nets account for nearly all of it.

The ``Mcs`` current returns to ``vss`` through the single tie of the pair's ring and 22 um of the 0.8 um met3 track. At the operating point the ``Mcs`` sources sit 8.4 mV above the ``Mbs`` sources, so ``Mcs`` runs 0.23 mA below its mirror ratio. Most of the gain lost on ``vss`` is AC, though. About 9.9 ohm from the ``Mcs`` sources to the port degenerates ``Mcs`` at 900 MHz. The ``vss`` label sits halfway along a track that the ``Cb`` drop stretches to 198 um, so about 5 ohm of that lies between the tie and the label.

On ``x``, 9.6 ohm between the ``Cin`` bottom plates and the ``Mcg`` sources sits in series with about 74 ohm looking into the sources, so 0.89 of the drive reaches them and the CG half loses 1 dB. ``Cc`` taps the ``x`` track 150 um away from the ``Cin`` drop (14.3 ohm).

The bandwidth and the phase error are set by the ``Mcs`` gate path. 43 ohm from the ``Cc`` top plate to the 48 gates drives about 0.8 pF of gate and Miller capacitance, a pole near 5 GHz in the CS path alone. A star model of the gate net gives the same figures, so this does not rest on Magic lumping each finger's poly to one terminal.

The layout has since been redrawn for these three nets (see Layout and Wire resistance below), which brought the NF penalty from about 2 dB to about 0.6 dB at these sizes. Shorting ``vss`` alone brings the gain imbalance back to 2.6 dB, so ``W_CS`` or ``ibcs`` must be retuned with it.

Layout
------

``make layout`` draws ``build/gds/lna.gds`` with ``lauwin/layout/lna.py`` from the project's own primitives (``mos``, ``poly_resistor``, ``mim_capacitor`` and ``guard_ring``). ``Mcg`` and ``Mcs`` stand side by side in one p-tap ring. Each replica stands beside the device that it mirrors, ``Mbg`` left of ``Mcg`` and ``Mbs`` right of ``Mcs``, in the same orientation and in a ring of its own, so that a gradient across the row moves a device and its mirror alike. The load resistors and ``Rg`` lie turned on their sides above the transistor row, ``Rb`` and ``Rbr`` below it, and the MIM capacitors fill the lower part of the block, ``Cin`` as a 5 by 5 array with ``Cc`` and ``Cb`` in a column beside it. Each capacitor is mirrored so that its met3 bottom-plate strip faces the transistor row.

All four transistors have their gate fingers contacted at both ends (``mos(..., both_ends=True)``). A met1 frame joins the gate bars above and below the diffusion, the sources reach a met2 bar over the lower half of the channel and the drains one over the upper half.

Most nets have one horizontal met3 track, and every pin reaches its track through a via stack and a straight met4 run, so two nets only cross between met3 and met4. The nets whose resistance adds noise get wide metal of their own instead.

=========  ==========================================================================================
Net        Wiring
=========  ==========================================================================================
``x``      a met4 sheet as wide as ``Mcg`` from its source bar straight down onto the ``Cin`` strip,
           a second one from the ``Rb`` head, and a met3 bridge between the bottom plates of ``Cin``
           and ``Cc``
``g``      via1 along the whole ``Mcs`` gate bar, a met2 sheet up to an 8 um met3 track, and an 8 um
           met4 strap down to the ``Cc`` top plate
``vss``    a met3 sheet over the ``Mcs`` source bar that holds the ``vss`` pin, ties the pair's ring
           under the whole of ``Mcs`` and runs on down to a 3 um track
``ibcg``   the ``Mcg`` gate bar fed like that of ``Mcs``, a 5 um track and a 5 um met4 strap from
           the ``Cb`` top plate
=========  ==========================================================================================

The generator tags each metal shape with its net and refuses to write a layout in which two nets touch or come closer than the wide-metal spacing. Ports are labelled on met3, ``vss`` over the ``Mcs`` sources and the others on their tracks, and ``in`` on the top plate of ``Cin``. The ``vdd`` and ``vss`` stacks each hold at least 21 via and 13 via2 and via3 cuts, and their met4 runs are 1.6 um wide, because the current-density check below gives every stack of a supply net the whole supply current.

A guard ring is a rule of this project and not of the kit, so ``make rules`` checks it with the project's own KLayout deck ``rules/lna.lydrc``. The deck finds the input pair by connectivity rather than by cell name or position. It joins diffusion, poly (less the resistor bodies), li1 and the metals through their cuts, names the nets from the port labels, and takes as the pair every diffusion whose source or drain reaches ``outp`` or ``outn``. The replicas drain to ``ibcg`` and ``ibcs``, so they are never taken for the pair, and a re-placed or flattened block is checked the same way. Each pair diffusion must lie in a hole of one merged p-tap polygon (tap under psdm, outside n-well), so a ring with a gap of a single 5 nm grid step fails, and the tap of that ring must be on the net labelled ``vss``. The deck prints one line for each violation (a device in no closed ring, the pair split over two rings, a ring not tied to ``vss``), writes markers to ``build/rules/lna.lyrdb`` and exits with 1. A missing or unreadable layout, a missing label or a pair that can't be found stops it with an error. The replicas' rings are not checked.

Wire resistance
---------------

``python -m lauwin.layout.penalty nets NETLIST`` reads an extracted netlist (``build/extracted/lna.spice`` from ``signoff extract signoff/lna.toml``, or the ``netlists/lna.spice`` of a run) and gives the resistance of the budgeted paths. It takes every wire resistor of one net, joins the nodes of each end (the ``Cin`` bottom-plate terminals, say, and the ``Mcg`` source terminals), and solves the net's Laplacian for the resistance between the two joined sets. It also gives the largest resistance to any single node of the far set. The devices are found by their terminals (``Mcg`` is the nfet between ``dg`` and ``x``, ``Mcs`` the one between ``dc`` and ``vss``), and a net without resistors, a node no resistor reaches, a far node with no resistive path or an unreadable line stops it. Continuation lines are joined to the line before them. A netlist with no wire resistors at all, such as the schematic netlist ``build/netlist/lna.spice``, is refused with a pointer to ``signoff extract signoff/lna.toml``, which writes an extracted one. Each path of the table is marked "over" or "within" its budget, the last line counts the paths over, and the command exits with 1 when there is any. ``--short-above 20`` shorts every piece of 20 ohm or more first. No metal piece of this block comes near that value, so what is left is the wiring without the transistors' own contacts and gate poly.

Magic puts the gate terminal of each finger halfway along it, so a finger's own poly shows as about 480 ohm with contacts at both ends (about 950 ohm with one, as in the first cut), and each source terminal sits 34 ohm from its strap. Those pieces belong to the device, and the layout cannot change them with 5 um fingers. The table gives each path as extracted, and without the device pieces, from the netlists of the runs below (the sources of commit 814236f, which added the redrawn generator). The first cut is the generator of abdd708 at the same sizes.

=====================================  =======  ==========  ============  ==========  ============
Path                                   Budget   First cut   Now, 48/16    Wiring      Now, 84/35
=====================================  =======  ==========  ============  ==========  ============
``x``: ``Cin`` to the ``Mcg`` sources  1        9.58        2.67          0.33        1.21
``x``: ``Cin`` to ``Rb``               1        15.3        6.37          6.37        6.36
``x``: ``Cin`` to ``Cc``               1        14.3        0.023         0.023       0.023
``g``: ``Cc`` to the ``Mcs`` gates     5        43.1        12.27         0.55        8.05
``vss``: ``Mcs`` sources to the pin    1        9.87        0.83          0.013       0.57
``ibcg``: ``Cb`` to the ``Mcg`` gates  5        88.5        35.2          3.14        17.9
=====================================  =======  ==========  ============  ==========  ============

All figures are in ohms. "Now, 48/16" is ``lna.param`` (``nf_cs`` 48, ``nf_cg`` 16), "Wiring" the same netlist with ``--short-above 20``, and "Now, 84/35" the pick of ``doc/margin.rst`` in a copy of ``lna.param``. "Now, 48/16" and "Wiring" were rerun with ``python -m lauwin.layout.penalty nets build/signoff/lna/netlists/lna.spice`` (and with ``--short-above 20``) on the netlist of the eight-corner run below, on the sources of commit c8e1857, and gave the same figures. The wiring meets every budget but one. The ``Rb`` figure is the resistor's own head, which Magic joins to the plate through pieces of 10 and 17 ohm, and it adds 1.6 % to a 400 ohm resistor that nothing else depends on so closely. With the device pieces counted, ``vss`` holds its budget, while ``x`` misses by 1.67 ohm at 48/16 and by 0.21 ohm at the pick, ``g`` by 7.3 and 3.0 ohm, and ``ibcg`` by 30 and 12.9 ohm. These follow the finger counts. ``g`` would need about 120 fingers in ``Mcs`` to come under 5 ohm.

Extraction penalty
------------------

The penalty is the extracted figure less the schematic one on the same sources. The extracted figures come from ``signoff run`` with ``--only lock,drc,lvs,pex,spec`` on a scratch copy of ``signoff/lna.toml`` that leaves out the twotone bench and points at the layout and netlist of each size. The schematic ones come from ``signoff sim signoff/lna.toml BENCH --corner C --schematic --samples 0`` for ``op``, ``ac``, ``sparam`` and ``noise``. ``python -m lauwin.layout.penalty table VALUES.csv SIM.log`` pairs the two, where ``VALUES.csv`` is the run's ``spec/values.csv`` and ``SIM.log`` the printout of the sim runs. Each cell reads extracted / schematic / difference.

The table has a row for every corner of the configuration (``--config``, ``signoff/lna.toml`` by default), crossings included. A corner that is in the values file but not in the sim log stops it with the corner's name, as does the reverse, a corner of the configuration that is in neither, and a corner that the configuration does not have. A row that the run simulated on the schematic netlist is refused too, because it would show no penalty.

At the sizes of ``lna.param``, on the sources of commit c8e1857 (whose schematic, testbenches and layout generator are those of 814236f), the scratch copy was kept outside the repository with its paths relative to the project's root, where signoff runs. The sim runs took each of ``op``, ``ac``, ``sparam`` and ``noise`` at each of the eight corners, and their printouts went into one log::

   signoff run SCRATCH/lna.toml -j 2 --only lock,drc,lvs,pex,spec
   signoff sim signoff/lna.toml BENCH --corner C --schematic --samples 0
   python -m lauwin.layout.penalty table build/signoff/lna/spec/values.csv SIM.log

=============  =======================  ========================  ========================  ==========================  ========================
Corner         NF dB                    Gain dB                   f3db GHz                  S11 dB                      idd mA
=============  =======================  ========================  ========================  ==========================  ========================
tt             4.74 / 4.14 / +0.60      20.08 / 20.55 / -0.48     3.09 / 4.07 / -0.98       -11.42 / -13.11 / +1.69     3.48 / 3.48 / -0.00
ss_cold        4.01 / 3.47 / +0.54      21.55 / 22.00 / -0.45     2.69 / 3.44 / -0.76       -12.01 / -13.87 / +1.86     3.23 / 3.22 / +0.01
ss_hot         6.09 / 5.48 / +0.60      20.14 / 20.59 / -0.45     2.35 / 2.90 / -0.56       -10.66 / -11.80 / +1.14     3.21 / 3.20 / +0.01
ff_cold        3.75 / 3.14 / +0.61      21.13 / 21.70 / -0.56     4.00 / 5.79 / -1.78       -13.18 / -14.49 / +1.31     3.97 / 3.98 / -0.01
ff_hot         5.69 / 5.03 / +0.66      18.07 / 18.55 / -0.48     3.69 / 5.06 / -1.37       -10.55 / -11.99 / +1.44     3.92 / 3.94 / -0.02
ss_low_hot_lv  6.45 / 5.86 / +0.59      18.54 / 18.93 / -0.39     2.96 / 3.73 / -0.77       -11.38 / -12.55 / +1.16     3.34 / 3.33 / +0.00
ss_low_hot_hv  6.37 / 5.77 / +0.60      18.75 / 19.15 / -0.40     2.97 / 3.78 / -0.81       -11.43 / -12.62 / +1.18     3.46 / 3.46 / +0.00
ff_low_hot_lv  5.81 / 5.18 / +0.63      17.56 / 17.96 / -0.40     3.71 / 5.04 / -1.33       -10.27 / -11.51 / +1.24     3.69 / 3.71 / -0.02
=============  =======================  ========================  ========================  ==========================  ========================

The five corners of the specification read exactly as in the five-corner table that the runs of 814236f gave at these sizes. At the crossings the NF penalty is 0.59 to 0.63 dB and the gain penalty 0.39 to 0.40 dB, so the crossings cost no more than the other corners. Their trouble is the schematic NF itself, which is already over 5 dB at all three.

At the pick (``nf_cs`` 84, ``nf_cg`` 35, the other sizes and the loads of ``lna.param``), from the same kind of runs on the sources of commit 814236f with a copy of ``lna.param`` at the pick, at the five corners that the configuration held then:

=======  =======================  ========================  ========================  ==========================  ========================
Corner   NF dB                    Gain dB                   f3db GHz                  S11 dB                      idd mA
=======  =======================  ========================  ========================  ==========================  ========================
tt       4.05 / 3.56 / +0.48      20.57 / 21.10 / -0.53     2.54 / 3.25 / -0.71       -10.60 / -11.61 / +1.01     4.45 / 4.47 / -0.02
ss_cold  3.36 / 2.93 / +0.43      22.17 / 22.69 / -0.52     2.19 / 2.71 / -0.52       -10.71 / -11.38 / +0.67     4.12 / 4.12 / +0.00
ss_hot   5.27 / 4.76 / +0.52      20.76 / 21.30 / -0.54     1.87 / 2.22 / -0.35       -10.38 / -11.44 / +1.05     4.19 / 4.19 / -0.00
ff_cold  3.09 / 2.64 / +0.45      21.16 / 21.79 / -0.64     3.34 / 4.73 / -1.38       -11.22 / -11.72 / +0.50     4.98 / 5.02 / -0.04
ff_hot   4.99 / 4.45 / +0.54      18.30 / 18.75 / -0.45     3.06 / 4.09 / -1.03       -10.31 / -11.62 / +1.31     4.96 / 5.00 / -0.04
=======  =======================  ========================  ========================  ==========================  ========================

The first cut lost 2.05 dB of NF at tt and 2.2 dB at ff_hot. The redraw brings that to 0.54 to 0.66 dB at the first cut's sizes over all eight corners and 0.43 to 0.54 dB at the pick over the five, short of the 0.3 dB aim at every corner. The gain penalty is 0.39 to 0.56 dB and 0.45 to 0.64 dB, so the 0.5 dB aim holds at only some corners (at the first cut's sizes it misses only at ff_cold). With these penalties NF still misses the 5 dB row at ss_hot (6.09 dB at the first cut's sizes, 5.27 dB at the pick), at ff_hot at the first cut's sizes (5.69 dB) and at all three crossings (6.45, 6.37 and 5.81 dB).

Since the design study (``doc/study.rst``), ``signoff/lna.toml`` holds three crossings as corners, where NF missed on the schematic: ``ss_low_hot_lv`` and ``ss_low_hot_hv`` (ss with low passives at 125 C, 1.71 and 1.89 V) and ``ff_low_hot_lv`` (ff with low passives at 125 C and 1.71 V). The ``signoff run signoff/lna.toml`` of ``.ci/run`` on a clean clone of commit 18cf21e (the first cut's sizes) gives there:

=============  ======  ========  =======  =========  ========  ======  ============
Corner         S11 dB  Gain dB   NF dB    IIP3 dBm   f3db GHz  idd mA  Imbalance dB
=============  ======  ========  =======  =========  ========  ======  ============
ss_low_hot_lv  -11.38  18.54     6.45     6.46       2.96      3.34    1.96
ss_low_hot_hv  -11.43  18.75     6.37     6.32       2.98      3.46    2.20
ff_low_hot_lv  -10.27  17.56     5.81     1.59       3.71      3.69    1.58
=============  ======  ========  =======  =========  ========  ======  ============

NF misses at all three, worst at ``ss_low_hot_lv``, which is now the corner that sets the NF row. The figures that both tables give agree to the rounding (f3db at ``ss_low_hot_hv`` is 2.97475 GHz).

To name what is left, ``python -m lauwin.layout.penalty short build/signoff/NAME/spec OUT -j 3`` copies the ``op``, ``ac`` and ``noise`` decks of a run at tt and ss_hot, sets the wire resistors of one net at a time to 1 milliohm, and reruns them with one ngspice thread each under the start-up settings of signoff's own runs. ``--corners`` takes any corners of the configuration, whose temperatures it reads from ``--config``. "none" reproduces the run, and "all" shorts every wire resistor of the netlist (at these sizes those of ``g``, ``ibcg``, ``ibcs``, ``in``, ``outn``, ``outp``, ``sbg``, ``vdd``, ``vss`` and ``x``). A wire resistor joins two pieces of one net, so a resistor between two nets is left alone, and a net named that has no wire resistors stops the study.

=======  ========  =========  =========  ==========  =========  =========  =========  ==========  =========
Corner   Shorted   NF dB      Gain dB    f3db GHz    idd mA     NF dB      Gain dB    f3db GHz    idd mA
                   48/16      48/16      48/16       48/16      84/35      84/35      84/35       84/35
=======  ========  =========  =========  ==========  =========  =========  =========  ==========  =========
tt       none      4.740      20.076     3.085       3.480      4.046      20.566     2.538       4.452
tt       ``g``     4.355      20.120     3.259       3.480      3.756      20.611     2.647       4.452
tt       ``x``     4.729      20.244     3.110       3.499      4.042      20.673     2.553       4.470
tt       ``vss``   4.707      20.194     3.141       3.481      4.012      20.675     2.607       4.450
tt       ``ibcg``  4.692      20.075     3.159       3.479      4.011      20.578     2.613       4.451
tt       ``outn``  4.729      20.082     3.099       3.492      4.035      20.591     2.546       4.476
tt       ``outp``  4.753      20.059     3.092       3.480      4.060      20.553     2.546       4.453
tt       ``vdd``   4.743      20.041     3.103       3.486      4.049      20.545     2.550       4.465
tt       all       4.268      20.325     3.482       3.484      3.690      20.801     2.853       4.468
ss_hot   none      6.083      20.134     2.350       3.211      5.270      20.756     1.871       4.186
ss_hot   ``g``     5.758      20.188     2.445       3.211      5.003      20.819     1.932       4.186
ss_hot   ``x``     6.065      20.296     2.366       3.227      5.263      20.856     1.880       4.201
ss_hot   ``vss``   6.052      20.233     2.385       3.207      5.237      20.869     1.914       4.179
ss_hot   ``ibcg``  6.017      20.138     2.391       3.211      5.229      20.773     1.909       4.185
ss_hot   ``outn``  6.072      20.134     2.361       3.218      5.259      20.777     1.877       4.202
ss_hot   ``outp``  6.096      20.116     2.353       3.211      5.284      20.741     1.875       4.186
ss_hot   ``vdd``   6.085      20.101     2.362       3.215      5.273      20.738     1.879       4.194
ss_hot   all       5.649      20.349     2.580       3.205      4.931      20.996     2.048       4.186
=======  ========  =========  =========  ==========  =========  =========  =========  ==========  =========

Two things are left. The ``Mcs`` gate poly is most of the NF penalty: shorting ``g`` takes 0.39 dB off at tt at the first cut's sizes and 0.29 dB at the pick, and 0.55 of the 12.3 ohm of ``g`` is wiring. The rest is capacitance and the extracted device geometry. With every wire resistor shorted, NF is still 0.13 dB over the schematic at tt (4.27 against 4.14 dB) and gain 0.23 dB under it, and f3db keeps only 3.48 of 4.07 GHz. ``x`` and ``vss`` each cost 0.1 to 0.17 dB of gain, mostly through the source contacts of the devices. The 5 um fingers set the gate part, so the window study has to carry this penalty, and a wider ``Mcs`` lowers it.

The crossings behave the same way. ``python -m lauwin.layout.penalty short build/signoff/lna/spec OUT --corners tt,ss_low_hot_lv --nets g -j 3`` on the eight-corner run above (the tool of commit 5b17033) gives the tt rows "none", "g" and "all" of 48/16 again to the last digit. At ``ss_low_hot_lv`` it gives NF 6.447, 6.110 and 6.030 dB, gain 18.539, 18.578 and 18.696 dB and f3db 2.956, 3.088 and 3.277 GHz for "none", "g" and "all", with ``idd`` at 3.337, 3.337 and 3.334 mA. Shorting ``g`` takes 0.34 dB of NF off there, and shorting every wire 0.42 dB, against the 0.59 dB penalty.

The generator stays clean over the range of the study. ``signoff run --only lock,drc,lvs,pex`` passed on copies of ``lna.param`` at the four corners below, with ``nf_bg`` and ``nf_bs`` at an eighth of the device (at least 1), ``Rbr`` at the replica ratio, and ``Rcg``, ``Rcs`` and ``Rb`` all at the value shown (5.73 um wide at 150 ohm, where the narrower ones fall under the least length). The current-density check passed at each corner on the currents that ``python -m lauwin.layout.density --simulate`` gave for its netlist.

=======  ======  ==============  ==========  ========  ===============  ========  ======  ======  ========
nf_cs    nf_cg   Resistors ohm   DRC         LVS       Current density  Area um2  x ohm   g ohm   vss ohm
=======  ======  ==============  ==========  ========  ===============  ========  ======  ======  ========
24       8       700             pass        pass      pass             45282     5.71    22.59   1.57
120      50      150             pass        pass      pass             46043     0.90    6.50    0.50
24       50      700             pass        pass      pass             45729     0.90    22.48   1.57
120      8       150             pass        pass      pass             45592     5.72    6.61    0.50
=======  ======  ==============  ==========  ========  ===============  ========  ======  ======  ========

The resistances are those to the ``Mcg`` sources and the ``Mcs`` gates and sources, device pieces included. At the synthetic limit of the plan (6 mA of ``idd``, taken as 4.7 mA in ``Mcs`` and 1.5 mA in ``Mcg``), the check finds only the met2 source and drain bars of ``Mcs`` over, at 1.07 times, because it judges each bar by its 2.35 um width against the whole device current.

Figures of the first cut at every corner
----------------------------------------

Before the cascodes, the block that CI built was the redrawn layout at the first cut's sizes of ``lna.param`` (``nf_cs`` 48, ``nf_cg`` 16). ``signoff run signoff/lna.toml`` on the sources of commit 6ef248b, pinned to two cores of this machine, ended SIGNOFF OPEN with only the NF row open and took 43 min 53 s. It gives at every corner of ``signoff/lna.toml``:

=============  ======  =======  =====  ========  ========  ======  ============  ===============
Corner         S11 dB  Gain dB  NF dB  IIP3 dBm  f3db GHz  idd mA  Imbalance dB  Phase error deg
=============  ======  =======  =====  ========  ========  ======  ============  ===============
tt             -11.42  20.08    4.74   4.14      3.09      3.48    2.10          6.61
ss_cold        -12.01  21.55    4.01   4.15      2.69      3.23    2.02          7.64
ss_hot         -10.66  20.14    6.09   5.86      2.35      3.21    1.68          9.51
ff_cold        -13.18  21.13    3.75   0.78      4.00      3.97    1.86          3.47
ff_hot         -10.55  18.07    5.69   3.26      3.69      3.92    1.91          4.78
ss_low_hot_lv  -11.38  18.54    6.45   6.46      2.96      3.34    1.96          8.16
ss_low_hot_hv  -11.43  18.75    6.37   6.32      2.97      3.46    2.20          7.88
ff_low_hot_lv  -10.27  17.56    5.81   1.59      3.71      3.69    1.58          5.23
=============  ======  =======  =====  ========  ========  ======  ============  ===============

Both headroom rows hold with at least 0.358 V (``vdd - V(ibcg)`` at ss_cold) and 0.899 V (``vdd - V(ibcs)``, also at ss_cold). Over the 40 mismatch samples at tt, NF reads 4.71 to 4.78 dB and gain 19.99 to 20.17 dB. The figures are those of the clean-clone run of commit 18cf21e to the printed digits, because the block has not changed since.

NF misses the 5 dB row at five corners, by 1.45 dB at ``ss_low_hot_lv`` (``lna:spec:nf`` in ``signoff/pending``). Of the stretch rows, NF misses its 4 dB at every corner but ff_cold, and the gain imbalance misses its 1 dB at every corner (1.58 to 2.20 dB), because the CS stage must give more gain than the CG stage for the noise to cancel. The phase error holds its 10 degree stretch row at every corner, worst at ss_hot with 9.51 degrees. The redraw of the ``g`` net brought it there from 15.5 degrees, so that row was dropped from the pending list as met. IIP3 holds its 0 dBm stretch row with 0.78 dBm at ff_cold, and the bounding box is 45,359 um² against 50,000.

Current density
---------------

Every wire and via stack is sized for 1.5 times the largest DC current that it carries over the corners of ``signoff/lna.toml``, at the limits that the kit's technology LEF (``sky130_fd_sc_hd__nom.tlef``) gives for a junction temperature of 90 C. The LEF rates neither li1 nor licon, so both are used unrated.

==============  ===================
Layer           Limit at 90 C
==============  ===================
mcon            0.36 mA per cut
via             0.29 mA per cut
via2, via3      0.48 mA per cut
met1, met2      2.8 mA per um
met3, met4      6.8 mA per um
==============  ===================

``make check`` simulates the currents before it checks anything. The testbench ``designs/lna/benches/currents.sp`` is the op bench with 0 V sources in the block's ``vdd``, ``vss``, ``ibcg`` and ``ibcs`` pins. It prints the supply current, the four pin currents, the drain current of each transistor (``@m...[id]``, which includes the finger count) and the body currents of ``Rkg1`` and ``Rkc1``. ``python -m lauwin.layout.density --simulate build/netlist/lna.spice signoff/lna.toml OUT`` runs it at every corner of the configuration (the ten of ``signoff/lna.toml``) and refuses a corner where Kirchhoff's current law breaks by more than 1e-3 relative. The ``vdd`` pin must carry ``Mkg``, ``Mkc`` and both dividers, each cascode its own device's current, the ``ibcs`` pin ``Mkbs`` and the ``ibcg`` pin ``Mbg``. Each divider draws at least 0.5 % of the ``vdd`` pin current, so a divider probe that reads nothing fails. At tt the check also compares each branch current with the replica's finger ratio times its pin current (``nf_cg / nf_bg`` times the ``ibcg`` current for ``Mcg``, ``nf_cs / nf_bs`` times the ``ibcs`` current for ``Mcs``), so a current written to the wrong net cannot pass. At the first sizing the mirrors run at 0.960 (``Mcg``) and 1.014 (``Mcs``) times that value (``--simulate`` at commit 7ed1aea). ``Mkbs`` keeps ``Mbs`` at the drain voltage of ``Mcs``, so the CS mirror is now nearly exact, where the first circuit's ran at 1.236. The check accepts 0.8 to 1.6 times, and a swap of the two branches reads 4.01 on ``outp`` and 0.24 on ``outn``. The largest value over the corners goes to ``build/check/currents.toml`` with the configuration, the netlist and the date. At the first sizing it gives:

=================================  =========  =======
Net                                Current    Corner
=================================  =========  =======
``vdd``, ``vss``                   5.61 mA    ff_hot
``outn``, ``dc``                   4.17 mA    ff_cold
``outp``, ``dg``, ``x``            0.99 mA    ff_hot
``ibcs``, ``dbs``                  0.280 mA   all
``ibcg``, ``sbg``                  0.110 mA   all
``vkg``, ``vkc``                   0.037 mA   ff_cold
``g``, ``in``                      no DC
=================================  =========  =======

``vdd`` and ``vss`` both take ``idd``. On ``vdd`` that errs high by the two bias currents (0.39 mA), which the testbenches draw from ``vdd`` outside the block.

The check, ``python -m lauwin.layout.density build/gds/lna.gds build/check/currents.toml --config signoff/lna.toml``, finds the nets in the GDS itself. It merges li1 to met4, joins them through mcon, via, via2 and via3 (a via3 over capm is a MIM top-plate contact and is left out), and names each net from its port label. The internal nets have no label, so they are named from the transistors: ``dg`` is the side of the ``Mkg`` channel that is not ``outp``, ``x`` the side of the ``Mcg`` channel that is not ``dg``, and so on for ``dc``, ``dbs`` and ``sbg``, while ``g``, ``vkg`` and ``vkc`` are named from the gates. A device with no named side waits until another device has named one. Metal on no named net, one net with two names, or one name on two nets stops the check.

Outside the transistors, every wire drawn in the top cell is judged at its narrowest place, which a KLayout width check finds on the merged metal of its net, against 1.5 times the net's current. A via stack is the set of cuts of one layer that join the same two metal shapes. Stacks drawn in the top cell are judged against the net's current, and the contacts inside a resistor or a guard ring against the smallest current of the nets that the device touches. A top-cell box that is covered by cuts from end to end (no gap over 0.4 um between cut rows, and at most 0.4 um of metal past the outer cuts) is a via pad or a tie strip, so it is judged by its cuts and not by its width. Current along such a strip is shared with the metal that its cuts join. Inside each transistor, every source and drain strap with its mcon and via cuts is judged against its fingers' share of the device current (I/nf at the two ends, 2 I/nf between two fingers), and the bars and buses that gather the straps against the whole device current. The check prints each net's worst wire and worst stack with the ratio to its limit, then one line for every excess, and exits non-zero on any.

On the first cut (the generator at abdd708) it found 50 excesses, all on ``vdd``, ``vss``, ``outn``, ``outp`` and ``x``. The 0.8 um met3 tracks and met4 drops of ``vdd`` and ``vss`` need 0.879 um (1.10 times over), every 2 by 2 via stack of ``vdd`` and ``vss`` needs 21 via cuts (5.15 times) and 13 via2 or via3 cuts (3.11 times), those of ``outn`` 14 and 9, and the ``outp`` and ``x`` via stacks 6 (1.38 times). The transistor straps use at most 0.28 of their limit.

On the redrawn block (``make check`` on the generator of commit 814236f, redrawn for the wiring budgets) every one of the 354 wires, stacks and straps holds. The closest are the ``vdd`` via3 stacks on the load resistors (20 cuts where 13 are needed, 0.62 of the limit), the ``Mcs`` source and drain bars in met2 (2.35 um where 1.39 um is needed, 0.59) and the 1.6 um met4 drops of ``vdd`` and ``vss`` (0.55).

On the cascoded block at the first sizing (``make check`` at commit 5479284) every one of the 895 wires, stacks and straps holds. The closest are the ``dc`` met2 bar that joins the ``Mcs`` drains to the ``Mkc`` sources and the ``Mcs`` source bar (2.35 um where 2.23 um is needed, 0.95 of the limit), the ``vdd`` via3 stack on the load resistors (0.88) and the ``outn`` via3 stack (0.81).

The check has known limits. A width check cannot tell which way the current flows, so a wide strap that carries current across its long side is judged by its short side, which errs safe. The guard rings' own met1 and the resistor heads' met1 are not judged as wires, on the assumption that their current enters and leaves through straps and stacks that lie over them, which a change to the ring ties must keep true. A tie strip is not judged for current along its length, on the assumption that the metal above or below carries its share. Every stack in the top cell takes its net's whole current, even where only one branch passes through it.
