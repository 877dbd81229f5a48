* A resistor in place of the LNA, for the sparam bench
.param r_port = 50

.subckt lna in outp outn ibcg ibcs vdd vss
Rport in vss {r_port}

* DC paths for the bias pins and the outputs
Vbcg ibcg vss 0
Vbcs ibcs vss 0
Routp outp vss 1k
Routn outn vss 1k
.ends
