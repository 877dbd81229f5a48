* an extracted netlist with an instance continued over three lines, for tests/test_layout_penalty.py
.subckt lna in x vss
X0 in__1 x__cin
+ sky130_fd_pr__cap_mim_m3_1
+ l=28 w=28
Rx1 x__cin x__source 0.5
.ends
