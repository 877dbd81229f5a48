# A 7 by 7 window of the LNA at tt and ss_hot, small enough for the agreement test, formed
# from every binding row of the specification and the bias-pin headroom of signoff/lna.toml
limits = "../../signoff/lna.toml"
schematic = "../../designs/lna/lna.sch"
netlist = "../../build/netlist/lna.spice"
benches = ["op", "ac", "sparam", "noise", "twotone"]
corners = ["tt", "ss_hot"]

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
