# The LNA's gain rows alone, so a Monte Carlo check runs one bench a sample
limits = "../../signoff/lna.limits.toml"
schematic = "../../designs/lna/lna.sch"
netlist = "../../build/netlist/lna.spice"
benches = ["ac"]
rows = ["gain", "f3db"]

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
