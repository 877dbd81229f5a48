* a schematic netlist as xschem writes it, continuation lines and no wire resistors, for tests/test_layout_penalty.py
.subckt lna in outp outn ibcg ibcs vdd vss
.param nf_cg = 16
XMcg outp ibcg x vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad='5*0.29'
+ ps='2*(5+0.29)' mult=nf_cg m=nf_cg
XCin in x sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=25 m=25
.ends
