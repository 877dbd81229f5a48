# A study over the yield rows of mc_limits.toml, with a design row of its own
limits = "mc_limits.toml"
schematic = "../../designs/lna/lna.sch"
netlist = "field_netlist.spice"
benches = ["ac", "noise"]
rows = ["floor", "ceiling", "band"]

[x]
param = "nf_cs"
label = "W_CS"
unit = "um"
scale = 5
from = 24
to = 84
steps = 31

[y]
param = "nf_cg"
label = "W_CG"
unit = "um"
scale = 5
from = 8
to = 38
steps = 31

[[design]]
name = "headroom"
figure = "ac.c"
min = 0.2
unit = "V"
