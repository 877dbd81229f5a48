# Window study for the scenario moves, on the analytic fields of field_limits.toml
limits = "field_limits.toml"
schematic = "../../designs/lna/lna.sch"
netlist = "field_netlist.spice"
benches = ["ac", "noise"]
rows = ["line_a", "band"]

[x]
param = "nf_cs"
label = "W_CS"
unit = "um"
scale = 5
from = 20
to = 40
steps = 21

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
R_CG = 400

[[design]]
name = "halo"
figure = "noise.r"
max = 6
unit = "fingers"
