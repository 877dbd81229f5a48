# A 7 by 7 window of the LNA at tt and ss_hot, small enough for the agreement test
limits = "../../signoff/lna.limits.toml"
schematic = "../../designs/lna/lna.sch"
netlist = "../../build/netlist/lna.spice"
benches = ["op", "ac", "sparam", "noise"]
corners = ["tt", "ss_hot"]
rows = ["s11", "gain", "nf", "f3db", "idd"]

[x]
param = "nf_cs"
label = "W_CS"
unit = "um"
scale = 5
from = 24
to = 84
steps = 7

[y]
param = "nf_cg"
label = "W_CG"
unit = "um"
scale = 5
from = 8
to = 38
steps = 7
