* The cells of the short-study tests, an RC stand-in for an extracted lna
* lna
.subckt lna in outp outn ibcg ibcs vdd vss
* wire resistors of in, 20 and 30 ohm
Rin1 in in__1 20
Rin2 in__1 in__2 30
* resistors between two nets, which are no wire resistors
Rser in__2 outp 50
Rload outp vss 900
Cload outp vss 0.5p
Eneg outn vss outp vss -1
* wire resistors of vdd, 5 ohm each, and the supply's load
Rvdd1 vdd vdd__1 5
Rvdd2 vdd__1 vdd__2 5
Rsupply vdd__2 vss 890
Rcg ibcg vss 1k
Rcs ibcs vss 1k
.ends
