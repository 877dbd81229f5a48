# Window study of the LNA on its real files, read but not run by the tests
limits = "../../signoff/lna.limits.toml"
schematic = "../../designs/lna/lna.sch"
netlist = "../../build/netlist/lna.spice"
benches = ["op", "ac", "sparam", "noise"]

[x]
param = "nf_cs"
label = "W_CS"
unit = "um"
scale = 5
from = 24
to = 72
steps = 13

[y]
param = "i_cg_bias"
label = "I_CG"
unit = "mA"
scale = 8000
from = "100u"
to = "150u"
steps = 6

# N = nf_cg / nf_bg = 8 is set here, so the current axis's scale of 8000 holds at any sizing of lna.param
[scenario]
rcg_l = 5.78
i_cs_bias = "215u"
nf_cg = 16
nf_bg = 2
