* a resistor line with no value, which the reader must refuse
.subckt network a b
Rs1 s__1 s__2 10
Rs2 s__2 s__3
.ends
