# Limits for the Monte Carlo yield tests, judged on sample arrays the tests write

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "floor"
figure = "ac.a"
min = 0
unit = "dB"

[[spec]]
name = "ceiling"
figure = "noise.r"
max = 8
unit = "dB"

[[spec]]
name = "band"
figure = "ac.b"
min = 30
max = 50
unit = "GHz"

[[spec]]
name = "current"
figure = "op.i"
max = 100
unit = "mA"

[[spec]]
name = "ceiling_mismatch"
figure = "noise.r"
max = 8
unit = "dB"
samples = 40

[[spec]]
name = "ceiling_stretch"
figure = "noise.r"
max = 4
unit = "dB"
stretch = true
