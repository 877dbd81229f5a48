LNA two-tone intermodulation at 890 and 910 MHz
.include ../lna.param

* available power of each tone, A^2 / (8 * 50 ohm) for an EMF of amplitude A
.param pin_dbm = -30
.param tone = {sqrt(8 * 50 * 1m * pwr(10, pin_dbm / 10))}

Vdd vdd 0 {vdd}
Ibcg vdd ibcg {i_cg_bias}
Ibcs vdd ibcs {i_cs_bias}
Vlow src mid dc 0 sin(0 {tone} 890meg)
Vhigh mid 0 dc 0 sin(0 {tone} 910meg)
Rsrc src in 50
Coutp outp 0 50f
Coutn outn 0 50f
Xlna in outp outn ibcg ibcs vdd 0 lna

.control
set wr_singlescale
set wr_vecnames
foreach level 30 25 20
  alterparam pin_dbm = -$level
  reset
  tran 97.65625p 520n 420n 10p
  linearize v(outp) v(outn)

  * linearize gives 1025 points from 420 to 520 ns. Drop the last one so that
  * the record is 1024 samples long and every tone falls on a 10 MHz bin.
  let last = length(time) - 2
  let time = time[0,$&last]
  let vout = v(outp)[0,$&last] - v(outn)[0,$&last]
  setscale time
  wrdata twotone_m{$level}dbm.txt vout
end
.endc
.end
