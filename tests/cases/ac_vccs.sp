Differential VCCS with RC loads, a known gain and pole for the ac extractor
.param gm = 20m rp = 500 rn = 500 cload = 159.1549f

Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Rin in 0 50

* outp in phase, outn inverted, each loaded by R parallel C
Gp 0 outp in 0 {gm}
Rp outp 0 {rp}
Cp outp 0 {cload}
Gn outn 0 in 0 {gm}
Rn outn 0 {rn}
Cn outn 0 {cload}
