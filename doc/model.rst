First-order model
=================

``lauwin.model`` holds the small-signal model of the CG-CS balun from "Design-Window Methodology for Inductorless Noise-Cancelling CMOS LNAs", Section II. We use it to size a first point and to set every later simulated figure against the theory. Each transistor is an ideal transconductor with no output conductance, body effect or capacitance, and its channel noise is 4kT gamma g_m.

Equations
---------

The input node ``x`` sees the source, R_B and the CG device, so the input impedance is 1/g_mCG in parallel with R_B (eq. 1). The paper drops R_B and matches at g_mCG = 1/R_S (eq. 2). With R_B kept, the match needs g_mCG = 1/R_S - 1/R_B.

The stage gains are g_mCG R_CG and -g_mCS R_CS (eqs. 3 and 4), and the gain from ``x`` to the differential output is their difference, G = g_mCG R_CG + g_mCS R_CS (eq. 5).

The CG channel noise flows into ``x`` and out of ``outp``. With Y = 1/R_S + 1/R_B + g_mCG it reaches the differential output as (g_mCS R_CS - R_CG (1/R_S + 1/R_B)) / Y, so it cancels at

    g_mCS R_CS = R_CG (1/R_S + 1/R_B)

whatever g_mCG is. Eq. (7), equal stage gains, is the same condition only at an exact match with R_B open. At the exact match and the exact cancellation the gain is G = 2 R_CG / R_S (eq. 8), with or without R_B.

The noise factor is the sum of six terms, each referred to the source's own noise at the output. The model keeps each term apart (``noise_terms``): the source, R_B, R_CG, R_CS and the two channel noises. Eq. (6) of Section II.C is misprinted in its CG-transistor term, which subtracts ohms from a pure number, so we derived that term afresh as gamma g_mCG (R_CG - g_mCS R_CS R_S)^2 / (G^2 R_S), with R_B neglected as in the rest of eq. (6). With R_B open and both conditions met, the sum reduces to eq. (9).

Eq. (10) puts the bandwidth at the CG output pole, 1 / (2 pi R_CG C_load).

Scenarios
---------

The two scenarios of the paper's Section V are in ``lauwin/scenarios.toml``. The starting one (R_CG 400, R_CS 200, R_B 600 ohm) is the one of Fig. 2, and the final one (R_CG = R_CS = 300, R_B 500 ohm) is the one of Fig. 8. Both take R_S = 50 ohm and gamma = 1.

``lauwin model --scenario start`` prints Z_in, G, NF by eq. (9) and by the exact form, and g_mCS for cancellation. By default g_mCG and g_mCS take the exact match and cancellation values. ``--gm-cg`` and ``--gm-cs`` (in mS) set them instead, ``--open-rb`` takes R_B out, and ``--netlist`` runs an ideal netlist beside the model.

Check against ideal netlists
----------------------------

``tests/cases/cgcs_start.sp`` and ``tests/cases/cgcs_final.sp`` are the CG-CS balun drawn with VCCS and resistors, at the exact match and cancellation of each scenario. Each channel noise is the current of a noisy resistor of 1/(gamma g_m), shorted by a 0 V source whose current a CCCS copies into the drain, so the gamma terms carry real noise. The decks run at 1 MHz, where nothing depends on frequency. NF comes from the ratio of the total output noise to the source resistor's share of it, so it needs no value of k or T.

The table was printed by ``lauwin model --scenario start --netlist tests/cases/cgcs_start.sp`` and the same with ``final``.

=======================  =============  =============  =============  =============
Figure                   start model    start ngspice  final model    final ngspice
=======================  =============  =============  =============  =============
g_mCG (mS)               18.333                        18.000
g_mCS (mS)               43.333                        22.000
Z_in (ohm)               50.000         50.000         50.000         50.000
G (dB)                   24.082         24.082         21.584         21.584
NF, exact form (dB)      2.583          2.583          4.037          4.037
NF by eq. (9) (dB)       2.272                         3.680
CG channel share         0.0000         0.0000         0.0000         0.0000
=======================  =============  =============  =============  =============

Eq. (9) reads 0.31 dB low at the starting scenario and 0.36 dB low at the final one, because it drops R_B. With R_B open (``lauwin model --scenario final --open-rb``) eq. (9) and the exact form agree, and the tests run the netlists with R_B set to 1e15 ohm to show that ngspice agrees with eq. (9) within 0.05 dB.

At the starting scenario, sizing g_mCS by eq. (7) (36.7 mS instead of 43.3 mS) leaves the CG channel noise with a share of 0.0076 of F - 1, which the netlist reproduces within 2 %. At the exact condition the share is below 1e-9.

``tests/test_model.py`` runs these comparisons with a tolerance of 0.05 dB on G and NF and 0.5 % on Z_in. Four planted patches in ``tests/faults/`` (``ideal_gcs_doubled``, ``ideal_loads_swapped``, ``ideal_gcg_doubled`` and ``ideal_rb_rcg_swapped``) change a copy of a netlist, and each must be caught. Doubling g_mCG at the final scenario moves Z_in and G but leaves NF within 0.05 dB, so the NF comparison alone would not catch it.
