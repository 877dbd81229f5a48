# Window study on the unlike-unit fields of units_limits.toml, every binding row by default
limits = "units_limits.toml"
schematic = "../../designs/lna/lna.sch"
netlist = "field_netlist.spice"
benches = ["ac", "op", "twotone"]

[x]
param = "nf_cs"
label = "W_CS"
unit = "um"
scale = 5
from = 10
to = 50
steps = 41

[y]
param = "nf_cg"
label = "W_CG"
unit = "um"
scale = 5
from = 4
to = 24
steps = 21
