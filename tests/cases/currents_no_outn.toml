# a currents file that lost its outn entry
netlist = "build/netlist/lna.spice"

[net]
vdd = { ma = 3.98, corner = "ff_cold" }
vss = { ma = 3.98, corner = "ff_cold" }
outp = { ma = 1.07, corner = "ff_hot" }
x = { ma = 1.07, corner = "ff_hot" }
ibcg = { ma = 0.125, corner = "tt" }
sbg = { ma = 0.125, corner = "tt" }
ibcs = { ma = 0.215, corner = "tt" }
g = { ma = 0, corner = "all" }
in = { ma = 0, corner = "all" }

[device]
mcg = { ma = 1.07, corner = "ff_hot" }
mcs = { ma = 2.59, corner = "ff_cold" }
mbg = { ma = 0.125, corner = "tt" }
mbs = { ma = 0.215, corner = "tt" }
