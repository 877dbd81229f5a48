LNA noise figure at 900 MHz, differential output
.include ../lna.param

Vdd vdd 0 {vdd}
Ibcg vdd ibcg {i_cg_bias}
Ibcs vdd ibcs {i_cs_bias}
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Coutp outp 0 50f
Coutn outn 0 50f
Xlna in outp outn ibcg ibcs vdd 0 lna

* The post checks SIGNOFF_TEMP against the temperature that ngspice ran at, read here.
Btemp tsense 0 v=temper

.control
op
let sim_temp = v(tsense)

* one summary point keeps each device's share, onoise_rsrc among them
noise v(outp, outn) Vsrc lin 1 900meg 900meg 1
setplot noise1
let temp_c = op1.sim_temp

set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum onoise_rsrc temp_c
.endc
.end
