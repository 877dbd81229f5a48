# a currents file that lost its outn entry
netlist = "build/netlist/lna.spice"

[net]
vdd = { ma = 5.61, corner = "ff_hot" }
vss = { ma = 5.61, corner = "ff_hot" }
outp = { ma = 0.989, corner = "ff_hot" }
dg = { ma = 0.989, corner = "ff_hot" }
x = { ma = 0.989, corner = "ff_hot" }
dc = { ma = 4.17, corner = "ff_cold" }
ibcg = { ma = 0.11, corner = "tt" }
sbg = { ma = 0.11, corner = "tt" }
ibcs = { ma = 0.28, corner = "tt" }
dbs = { ma = 0.28, corner = "tt" }
vkg = { ma = 0.0367, corner = "ff_cold" }
vkc = { ma = 0.0367, corner = "ff_cold" }
g = { ma = 0, corner = "all" }
in = { ma = 0, corner = "all" }

[device]
mcg = { ma = 0.989, corner = "ff_hot" }
mcs = { ma = 4.17, corner = "ff_cold" }
mbg = { ma = 0.11, corner = "tt" }
mbs = { ma = 0.28, corner = "tt" }
mkg = { ma = 0.989, corner = "ff_hot" }
mkc = { ma = 4.17, corner = "ff_cold" }
mkbs = { ma = 0.28, corner = "tt" }
