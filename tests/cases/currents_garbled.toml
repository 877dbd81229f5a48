# a currents file cut off in the middle of its [net] table
netlist = "build/netlist/lna.spice"
[net]
vdd = { ma = 5.61, corner = "ff_hot" }
vss = { ma = 5.61, corner =
