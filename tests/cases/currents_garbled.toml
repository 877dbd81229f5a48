# a currents file cut off in the middle of its [net] table
netlist = "build/netlist/lna.spice"
[net]
vdd = { ma = 3.98, corner = "ff_cold" }
vss = { ma = 3.98, corner =
