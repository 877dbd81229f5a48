* 50 ohm with a capacitor across it in place of the LNA, for the sparam bench
.param c_port = 1p

.subckt lna in outp outn ibcg ibcs vdd vss
Rport in vss 50
Cport in vss {c_port}

* DC paths for the bias pins and the outputs
Vbcg ibcg vss 0
Vbcs ibcs vss 0
Routp outp vss 1k
Routn outn vss 1k
.ends
