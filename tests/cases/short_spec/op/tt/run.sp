* run of the op bench at tt for the short-study tests
.temp 27
.param vdd=1.8
.include cells.spice

Vdd vdd 0 {vdd}
Vsrc src 0 dc 0
Rsrc src in 50
Xlna in outp outn ibcg ibcs vdd 0 lna

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.data i(vdd) v(vdd) v(ibcg) v(ibcs)
.endc
.end
