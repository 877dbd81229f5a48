* run of the noise bench at tt for the short-study tests
.temp 27
.param vdd=1.8
.include cells.spice

Vdd vdd 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Xlna in outp outn ibcg ibcs vdd 0 lna
Btemp tsense 0 v=temper

.control
op
let sim_temp = v(tsense)
noise v(outp, outn) Vsrc lin 1 900meg 900meg 1
setplot noise1
let temp_c = op1.sim_temp
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum onoise_rsrc temp_c
.endc
.end
