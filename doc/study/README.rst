Study results
=============

Every file here is generated and copied from ``build/`` after the run named below. None is edited by hand. Each window's report names its study, grid, corners, rows and spreads in its first lines, and each table of ``lauwin crossings`` and ``lauwin moves`` names its own command.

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
``window_w_start.txt``                   the same run, its start window (``00-start/report.txt``)
``window_w_start.png``                   the same run (``00-start/window_all.png``)
``window_w_intermediate.txt``            the same run, its final window (``10-i_cg_bias=110u/report.txt``)
``window_w_intermediate.png``            the same run (``10-i_cg_bias=110u/window_all.png``)
``window_i_start.txt``                   ``lauwin window designs/lna/study_current_start.toml -j 3 --out build/current_start --spreads doc/study/spreads_start.csv`` (``report.txt``)
``window_i_start.png``                   the same run (``window_all.png``)
``window_i_intermediate.txt``            ``lauwin window designs/lna/study_current_first.toml -j 3 --out build/current_first --spreads doc/study/spreads_start.csv`` (``report.txt``)
``window_i_intermediate.png``            the same run (``window_all.png``)
``window_i_final.txt``                   ``lauwin window designs/lna/study_current_final.toml -j 4 --out build/current_final --spreads doc/study/spreads_start.csv`` (``report.txt``)
``window_i_final.png``                   the same run (``window_all.png``)
``moves_second.txt``                     ``lauwin moves designs/lna/moves_second.toml -j 7 --out build/moves_second`` (``moves.txt``)
``moves_second.csv``                     the same run (``moves.csv``)
``moves_second_final.toml``              the same run (``final.toml``), the candidate's scenario
``window_w_final.txt``                   the same run, its final window (``10-nf_bs=5/report.txt``)
``window_w_final.png``                   the same run (``10-nf_bs=5/window_all.png``)
``window_w_final_ss_low_hot_lv.png``     the same run (``10-nf_bs=5/window_ss_low_hot_lv.png``)
``window_w_final_ff_high_hot_lv.png``    the same run (``10-nf_bs=5/window_ff_high_hot_lv.png``)
``crossings_candidate.txt``              ``lauwin crossings designs/lna/study_candidate.toml --pick designs/lna/candidate.toml -j 2 --out build/crossings/candidate``
``crossings_candidate.csv``              the same run
``mc_candidate.txt``                     ``make mc MC_SAMPLES=40 JOBS=2 MC_STUDY=designs/lna/study_candidate.toml MC_PICK=designs/lna/candidate.toml MC_OUT=build/mc_candidate`` (``table_tt_mismatch.txt``)
``mc_candidate_samples.csv``             the same run (``samples_tt_mismatch.csv``)
``moves_third.txt``                      ``lauwin moves designs/lna/moves_third.toml -j 4 --out build/moves_third`` (``moves.txt``)
``moves_third.csv``                      the same run (``moves.csv``)
``moves_third_final.toml``               the same run (``final.toml``)
=======================================  ===================================================================================================================================================================
