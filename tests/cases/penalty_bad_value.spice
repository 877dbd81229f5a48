* a resistor value that is not a number, which the reader must refuse
.subckt network a b
Rs1 s__1 s__2 10
Rs2 s__2 s__3 ten
.ends
