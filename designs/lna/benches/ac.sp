LNA small-signal gain, bandwidth and output balance
.include ../lna.param

Vdd vdd 0 {vdd}
Ibcg vdd ibcg {i_cg_bias}
Ibcs vdd ibcs {i_cs_bias}
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Coutp outp 0 50f
Coutn outn 0 50f
Xlna in outp outn ibcg ibcs vdd 0 lna

.control
set wr_singlescale
set wr_vecnames

* the band on a 1 MHz grid, with 900 MHz and both edges as exact points
ac lin 701 300meg 1g
wrdata ac_band.data v(in) v(outp) v(outn)

* the roll-off, for the upper -3 dB point
ac dec 100 10meg 20g
wrdata ac_wide.data v(in) v(outp) v(outn)
.endc
.end
