* Stand-in for the LNA in its two-tone bench: a cubic with a seventh-order term, behind an RC
* v(outp) - v(outn) = a1 v(in) + a3 v(in)^3 + a7 v(in)^7 before the RC, with a 50 ohm input.
* The seventh-order term lifts the products by 0.8 dB at -30 dBm and 6.0 dB at -25 dBm,
* so they rise 4.0 dB/dB there, and by 0.01 dB at -40 dBm.

.param vdd = 1.8
.param i_cg_bias = 100u
.param i_cs_bias = 100u
.param a1 = 10
.param a3 = -100
.param a5 = 0
.param a7 = -6.5e7
.param r_out = 1000

.subckt lna in outp outn ibcg ibcs vdd vss
Rin in vss 50
Bp rawp vss v = (a1 + a3 * v(in, vss)^2 + a5 * v(in, vss)^4 + a7 * v(in, vss)^6) / 2 * v(in, vss)
Bn rawn vss v = -(a1 + a3 * v(in, vss)^2 + a5 * v(in, vss)^4 + a7 * v(in, vss)^6) / 2 * v(in, vss)

* with the bench's 50 fF loads, a pole at 3.18 GHz
Rp rawp outp {r_out}
Rn rawn outn {r_out}

* the bias pins only need a DC path
Rbcg ibcg vss 1k
Rbcs ibcs vss 1k
.ends
