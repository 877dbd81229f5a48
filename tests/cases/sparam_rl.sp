* 50 ohm with an inductor across it in place of the LNA, for the sparam bench
.param l_port = 1n

.subckt lna in outp outn ibcg ibcs vdd vss
Rport in vss 50
Lport in vss {l_port}

* DC paths for the bias pins and the outputs
Vbcg ibcg vss 0
Vbcs ibcs vss 0
Routp outp vss 1k
Routn outn vss 1k
.ends
