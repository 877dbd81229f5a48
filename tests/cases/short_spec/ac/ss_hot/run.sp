* run of the ac bench at ss_hot for the short-study tests
.temp 125
.param vdd=1.6
.include cells.spice

Vdd vdd 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Xlna in outp outn ibcg ibcs vdd 0 lna

.control
set wr_singlescale
set wr_vecnames
ac lin 701 300meg 1g
wrdata ac_band.data v(in) v(outp) v(outn)
ac dec 1000 10meg 100g
wrdata ac_wide.data v(in) v(outp) v(outn)
.endc
.end
