* Stand-in for the LNA in its two-tone bench: a known cubic behind an RC
* v(outp) - v(outn) = a1 v(in) + a3 v(in)^3 before the RC, with a 50 ohm input

.param vdd = 1.8
.param i_cg_bias = 100u
.param i_cs_bias = 100u
.param a1 = 10
.param a3 = -100
.param r_out = 1000

.subckt lna in outp outn ibcg ibcs vdd vss
Rin in vss 50
Bp rawp vss v = a1 / 2 * v(in, vss) + a3 / 2 * v(in, vss) * v(in, vss) * v(in, vss)
Bn rawn vss v = -a1 / 2 * v(in, vss) - a3 / 2 * v(in, vss) * v(in, vss) * v(in, vss)

* with the bench's 50 fF loads, a pole at 3.18 GHz
Rp rawp outp {r_out}
Rn rawn outn {r_out}

* the bias pins only need a DC path
Rbcg ibcg vss 1k
Rbcs ibcs vss 1k
.ends
