# Limits in unlike units for the window's ranking tests, on the grid of study_field.toml

[[corner]]
name = "near"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "far"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

# With u = nf_cs and v = nf_cg the tests' fake sweep gives gain_db = 10.5 + u / 10 at near and
# 11 + u / 10 at far, idd_ma = 1 + u / 10 at near and 1.5 + u / 10 at far, and iip3_dbm = 1 + v / 10
# at near and 0.5 + v / 10 at far. The window is u from 35 to 45 over every v.

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 14
unit = "dB"

[[spec]]
name = "idd"
figure = "op.idd_ma"
max = 6
unit = "mA"

[[spec]]
name = "iip3"
figure = "twotone.iip3_dbm"
min = -5
unit = "dBm"

# binding, but the study runs no noise bench
[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 5
unit = "dB"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 14
unit = "dB"
samples = 40

[[spec]]
name = "gain_stretch"
figure = "ac.gain_db"
min = 15
unit = "dB"
stretch = true
