Study results
=============

Every file here is generated and copied from ``build/`` after the run named below. None is edited by hand.

==============================  ==================================================================================
File                            Made by
==============================  ==================================================================================
``lna_window_report.txt``       ``make window`` (``build/window/report.txt``)
``lna_window_all.png``          ``make window`` (``build/window/window_all.png``)
``lna_window_ss_hot.png``       ``make window`` (``build/window/window_ss_hot.png``)
``lna_vary_rcg.txt``            ``lauwin window designs/lna/study_scenario.toml --vary R_CG=350,400,450 --out build/window_vary`` (``vary_R_CG.txt``)
``lna_vary_rcg.png``            the same run (``vary_R_CG.png``)
``lna_pick.txt``                ``lauwin pick designs/lna/study.toml -j 6`` (``build/window/pick.txt``)
``lna_pick.png``                the same run (``build/window/pick.png``)
``lna_mc_pick.txt``             ``make mc MC_SAMPLES=40 JOBS=6`` at that pick (``build/mc/table_tt_mismatch.txt``)
==============================  ==================================================================================
