Sweep test: the multipliers that ngspice gives the input pair
.include ../../designs/lna/lna.param

Vdd vdd 0 {vdd}
Ibcg vdd ibcg {i_cg_bias}
Ibcs vdd ibcs {i_cs_bias}
Rsrc in 0 50
Xlna in outp outn ibcg ibcs vdd 0 lna

.control
op
let mcs_fingers = @m.xlna.xmcs.msky130_fd_pr__nfet_01v8[m]
let mcg_fingers = @m.xlna.xmcg.msky130_fd_pr__nfet_01v8[m]
print mcs_fingers
print mcg_fingers
.endc
.end
