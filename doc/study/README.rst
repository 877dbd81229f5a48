Study results
=============

Every file here is generated. Each is copied unchanged from the run named below. Each window's report names its study, grid, corners, rows and spreads in its first lines, and each table of ``lauwin crossings`` and ``lauwin moves`` names its own command.

The first window (``doc/window.rst``)
-------------------------------------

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

The design study (``doc/study.rst``)
------------------------------------

=======================================  ===================================================================================================================================================================
File                                     Made by
=======================================  ===================================================================================================================================================================
``crossings_first_cut.txt``              ``lauwin crossings designs/lna/study.toml -j 4 --out build/crossings/first_cut`` (``crossings.txt``)
``crossings_first_cut.csv``              the same run (``crossings.csv``)
``crossings_first_pick.txt``             ``lauwin crossings designs/lna/study.toml --point nf_cs=84,nf_cg=35 -j 4 --out build/crossings/first_pick``
``crossings_first_pick.csv``             the same run
``crossings_start.txt``                  ``lauwin crossings designs/lna/study.toml --point nf_cs=90,nf_cg=35 -j 2 --out build/crossings/start``
``crossings_start.csv``                  the same run
``spreads_start.csv``                    ``lauwin mc designs/lna/study.toml --samples 40 -j 3 --out build/study/mc_start`` (``samples_tt_mismatch.csv``)
``moves_first.txt``                      ``lauwin moves designs/lna/moves.toml -j 7 --out build/moves`` (``moves.txt``)
``moves_first.csv``                      the same run (``moves.csv``)
``moves_first_final.toml``               the same run (``final.toml``)
``moves_second.txt``                     ``lauwin moves designs/lna/moves_second.toml -j 7 --out build/moves_second`` (``moves.txt``)
``moves_second.csv``                     the same run (``moves.csv``)
``moves_second_final.toml``              the same run (``final.toml``), the candidate's scenario
``crossings_candidate.txt``              ``lauwin crossings designs/lna/study_candidate.toml --pick designs/lna/candidate.toml -j 2 --out build/crossings/candidate``
``crossings_candidate.csv``              the same run
``mc_candidate.txt``                     ``make mc MC_SAMPLES=40 JOBS=2 MC_STUDY=designs/lna/study_candidate.toml MC_PICK=designs/lna/candidate.toml MC_OUT=build/mc_candidate`` (``table_tt_mismatch.txt``)
``mc_candidate_samples.csv``             the same run (``samples_tt_mismatch.csv``)
``moves_third.txt``                      ``lauwin moves designs/lna/moves_third.toml -j 4 --out build/moves_third`` (``moves.txt``)
``moves_third.csv``                      the same run (``moves.csv``)
``moves_third_final.toml``               the same run (``final.toml``)
``crossings_cascode_first.txt``          ``lauwin crossings designs/lna/study_cascode.toml -j 4 --out build/crossings/cascode_first`` (``crossings.txt``) at commit 5479284
``crossings_cascode_first.csv``          the same run (``crossings.csv``)
=======================================  ===================================================================================================================================================================

The study's windows (``doc/study.rst``)
---------------------------------------

The six windows of the study were first made inside the runs above or the ``lauwin window`` runs that ``doc/study.rst`` names, and those run folders, which held their CSVs, are gone. Each window was run again on its own with the code of commit a8bcb8c. Every rerun's report gives the same figures as the first run's report, line for line, and only the log paths differ, because the reports now name them relative to their own folder. These reruns replace the first reports, so no committed report needs its log paths rewritten, and the script that did it (``relative_logs.py``) has been removed.

A window of a moves run is rerun from a study file that holds the scenario the pass had kept before that step, and ``--vary`` makes the step's own move, as ``lauwin moves`` does. The scenario line of the report then lists the parameters in the order that the moves run gave them. The first pass ran at the nine corners of its time, before ``ff_high_hot_hv`` was kept, so its two study files list those corners. The first line of these three reports names the rerun's study file in place of ``study_moves.toml`` or ``study_moves_second.toml``.

=======================================  ===================================================================================================================================================================
File                                     Made by
=======================================  ===================================================================================================================================================================
``window_w_start.txt``                   ``lauwin window designs/lna/study_window_w_start.toml -j 4 --out build/rerun/w_start --spreads doc/study/spreads_start.csv`` (``report.txt``), step 00 of ``moves_first``
``window_w_start.csv``                   the same run (``window.csv``)
``window_w_start.png``                   the same run (``window_all.png``)
``window_w_intermediate.txt``            ``lauwin window designs/lna/study_window_w_intermediate.toml --vary i_cg_bias=110u -j 4 --out build/rerun/w_intermediate --spreads doc/study/spreads_start.csv`` (``i_cg_bias=0.00011/report.txt``), step 10 of ``moves_first``
``window_w_intermediate.csv``            the same run (``i_cg_bias=0.00011/window.csv``)
``window_w_intermediate.png``            the same run (``i_cg_bias=0.00011/window_all.png``)
``window_w_final.txt``                   ``lauwin window designs/lna/study_window_w_final.toml --vary nf_bs=5 -j 4 --out build/rerun/w_final --spreads doc/study/spreads_start.csv`` (``nf_bs=5/report.txt``), step 10 of ``moves_second``
``window_w_final.csv``                   the same run (``nf_bs=5/window.csv``)
``window_w_final.png``                   the same run (``nf_bs=5/window_all.png``)
``window_w_final_ss_low_hot_lv.png``     the same run (``nf_bs=5/window_ss_low_hot_lv.png``)
``window_w_final_ff_high_hot_lv.png``    the same run (``nf_bs=5/window_ff_high_hot_lv.png``)
``window_i_start.txt``                   ``lauwin window designs/lna/study_current_start.toml -j 4 --out build/rerun/current_start --spreads doc/study/spreads_start.csv`` (``report.txt``)
``window_i_start.csv``                   the same run (``window.csv``)
``window_i_start.png``                   the same run (``window_all.png``)
``window_i_intermediate.txt``            ``lauwin window designs/lna/study_current_first.toml -j 4 --out build/rerun/current_first --spreads doc/study/spreads_start.csv`` (``report.txt``)
``window_i_intermediate.csv``            the same run (``window.csv``)
``window_i_intermediate.png``            the same run (``window_all.png``)
``window_i_final.txt``                   ``lauwin window designs/lna/study_current_final.toml -j 4 --out build/rerun/current_final --spreads doc/study/spreads_start.csv`` (``report.txt``)
``window_i_final.csv``                   the same run (``window.csv``)
``window_i_final.png``                   the same run (``window_all.png``)
=======================================  ===================================================================================================================================================================
