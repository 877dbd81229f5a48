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

* KLU factors the extracted netlist about four times faster than the default solver, with the
* same waveforms to six digits
.options klu

.control
set wr_singlescale
set wr_vecnames
set specwindow=none

* -30 and -25 dBm always run. -20 dBm follows when the larger product at -30 dBm stands
* less than 20 dB above the floor, -40 and -35 dBm when the product's slope from -30 to
* -25 dBm lies outside 2.5 to 3.5 dB/dB. lauwin.measure.twotone makes the same decision
* from the records and fails when the set of records differs from it.
set upper = 0
set lower = 0
foreach level 30 25 20 40 35
  let needed = ($level ge 25) * ($level le 30) + ($level eq 20) * $upper + ($level ge 35) * $lower
  if needed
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

    if $level eq 30
      fft vout
      let spectrum = db(mag(vout))
      set quiet = $curplot
      let product = 87 + 6 * (spectrum[93] gt spectrum[87])
      set product = $&product

      * bins clear of the tones, harmonics and products to fifth order
      let bins = vector(length(spectrum))
      let clear = (bins ge 1) * (bins le 511)
      foreach centre 0 34 90 124 180 214 270 304 360 394 450 484
        let clear = clear * (abs(bins - $centre) gt 6)
      end

      * floor: the median of the clear bins, from the two middle values found by bisection
      let count = mean(clear) * length(clear)
      let middle = floor((count + 1) / 2 + 0.25)
      let low = vecmin(spectrum) - 1
      let high = vecmax(spectrum)
      repeat 80
        let mid = (low + high) / 2
        let below = mean(clear * (spectrum le mid)) * length(clear)
        if below ge middle - 0.25
          let high = mid
        else
          let low = mid
        end
      end
      let taken = clear * (spectrum le high)
      let first = vecmax(spectrum * taken - 1e6 * (1 - taken))
      let below = mean(taken) * length(clear)
      let above = clear * (spectrum gt first)
      let second = vecmin(spectrum * above + 1e6 * (1 - above))
      if (below ge middle + 0.75) + (count - 2 * floor(count / 2) gt 0.5)
        let second = first
      end
      let clearance = spectrum[$product] - (first + second) / 2
      let near_floor = clearance lt 20
      set upper = $&near_floor
    end

    if $level eq 25
      fft vout
      let spectrum = db(mag(vout))
      let slope = (spectrum[$product] - {$quiet}.spectrum[$product]) / 5
      let slope_off = (1 - $upper) * ((slope lt 2.5) + (slope gt 3.5))
      set lower = $&slope_off
    end
  end
end
.endc
.end
