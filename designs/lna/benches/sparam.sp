LNA input reflection from 0.3 to 1 GHz, 50 ohm reference
.include ../lna.param

Vdd vdd 0 {vdd}
Ibcg vdd ibcg {i_cg_bias}
Ibcs vdd ibcs {i_cs_bias}
Vsrc src 0 dc 0 ac 1
Rsrc src sense 50
Vsense sense in 0
Coutp outp 0 50f
Coutn outn 0 50f
Xlna in outp outn ibcg ibcs vdd 0 lna

.control
* 5 MHz steps put both band edges on the sweep
ac lin 141 300meg 1g
let z_in = v(in) / i(Vsense)

set wr_singlescale
set wr_vecnames
wrdata zin.txt z_in
.endc
.end
