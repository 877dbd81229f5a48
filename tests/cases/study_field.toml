# Window study on the analytic fields of field_limits.toml
limits = "field_limits.toml"
schematic = "../../designs/lna/lna.sch"
netlist = "field_netlist.spice"
benches = ["ac", "noise"]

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

[scenario]
cc_n = 4

[[design]]
name = "halo"
figure = "noise.r"
max = 6
unit = "fingers"
