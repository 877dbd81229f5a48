* Stand-in for the LNA in its two-tone bench: a fifth-order term alone, behind an RC
* v(outp) - v(outn) = a1 v(in) + a5 v(in)^5 before the RC, with a 50 ohm input.
* Its products at 870 and 930 MHz rise 5 dB/dB at every level, 40 dB above the floor at -40 dBm.

.param vdd = 1.8
.param i_cg_bias = 100u
.param i_cs_bias = 100u
.param a1 = 10
.param a3 = 0
.param a5 = 1e7
.param a7 = 0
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
