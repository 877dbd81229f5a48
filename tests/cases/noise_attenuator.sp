* A matched 50 ohm T attenuator of power loss L in place of the LNA, for the noise bench
* The output is left open, since a load resistor would add noise of its own. Its 50 fF
* from the bench scales every source's share alike, so F does not change.
.param loss = 4
.param ratio = 'sqrt(loss)'
.param r_series = '50 * (ratio - 1) / (ratio + 1)'
.param r_shunt = '2 * 50 * ratio / (ratio * ratio - 1)'

.subckt lna in outp outn ibcg ibcs vdd vss
Rin in mid {r_series}
Rshunt mid vss {r_shunt}
Rout mid outp {r_series}
Vreturn outn vss 0

* DC paths for the bias pins
Vbcg ibcg vss 0
Vbcs ibcs vss 0
.ends
