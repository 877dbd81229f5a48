# Margin study on the analytic fields of margin_limits.toml, 21 by 21 points
limits = "margin_limits.toml"
schematic = "../../designs/lna/lna.sch"
netlist = "margin_netlist.spice"
benches = ["ac", "noise", "op"]
rows = ["left", "right", "low", "high"]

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
from = 20
to = 40
steps = 21

# the fake sweep gives 0.5 V everywhere unless a test lowers it
[[design]]
name = "headroom"
figure = "op.headroom_v"
min = 0.2
unit = "V"
