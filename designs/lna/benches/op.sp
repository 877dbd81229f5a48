LNA operating point: supply current and bias-pin headroom
.include ../lna.param

Vdd vdd 0 {vdd}
Ibcg vdd ibcg {i_cg_bias}
Ibcs vdd ibcs {i_cs_bias}
Vsrc src 0 dc 0
Rsrc src in 50
Coutp outp 0 50f
Coutn outn 0 50f
Xlna in outp outn ibcg ibcs vdd 0 lna

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.data i(vdd) v(vdd) v(ibcg) v(ibcs)
.endc
.end
