CG-CS balun LNA
===============

The LNA is the classical noise-cancelling balun of "Design-Window Methodology for Inductorless Noise-Cancelling CMOS LNAs", Section II. A common-gate stage (``Mcg``) matches the 50 ohm source and drives ``outp`` in phase with the input. A common-source stage (``Mcs``) senses the same input node ``x`` through ``Cc`` and drives ``outn`` inverted. The channel noise of ``Mcg`` appears in phase at both outputs, so it cancels in the differential output when g_mCS R_CS = R_CG (1/R_S + 1/R_B).

Both stages are biased by diode-connected replicas with 1/8 of their widths. The receiver's reference sinks ``ibcg`` and ``ibcs`` into them, so the branch currents are about eight times the pin currents. ``Rbr`` is eight times ``Rb``, so the replica sees the same source degeneration as ``Mcg``.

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

First cut
---------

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

The layout closure will tie the pair's ring to ``vss`` at several points across ``Mcs``, widen the ``vss`` track, tap ``x`` at both ends of the ``Cin`` strip and feed the ``Mcs`` gate bar with a wider stack. Shorting ``vss`` alone brings the gain imbalance back to 2.6 dB, so ``W_CS`` or ``ibcs`` must be retuned with it.

Layout
------

``make layout`` draws ``build/gds/lna.gds`` with ``lauwin/layout/lna.py`` from the project's own primitives (``mos``, ``poly_resistor``, ``mim_capacitor`` and ``guard_ring``). ``Mcg`` and ``Mcs`` stand side by side in one p-tap ring, and each replica has a ring of its own. The load and bias resistors lie turned on their sides above and below the transistor row, and the MIM capacitors fill the lower part of the block, ``Cin`` as a 5 by 5 array with ``Cc`` and ``Cb`` in a column beside it. Each capacitor is mirrored so that its met3 bottom-plate strip faces the routing.

The routing is deliberately simple. Every net has one horizontal met3 track, and every pin reaches its track through a via stack and a straight met4 run, so two nets only ever cross between met3 and met4. The generator tags each metal shape with its net and refuses to write a layout in which two nets touch or come closer than the wide-metal spacing. Ports are labelled on their met3 tracks, and ``in`` on the top plate of ``Cin``.
