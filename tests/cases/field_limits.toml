# Limits on analytic fields for the window tests, in finger counts u = nf_cs and v = nf_cg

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

# The tests' fake sweep gives ac.a = u - 20 (at cc_n = 4), ac.b = u + v and noise.r, the distance
# from (30, 14), stretched by 1.25 at far.

[[spec]]
name = "line_a"
figure = "ac.a"
min = 0
unit = "fingers"

[[spec]]
name = "band"
figure = "ac.b"
min = 30
max = 50
unit = "fingers"

[[spec]]
name = "circle"
figure = "noise.r"
max = 8
unit = "fingers"

[[spec]]
name = "current"
figure = "op.i"
max = 100
unit = "mA"

[[spec]]
name = "circle_mismatch"
figure = "noise.r"
max = 8
samples = 40

[[spec]]
name = "low"
figure = "ac.a"
max = -5
stretch = true

[[spec]]
name = "circle_stretch"
figure = "noise.r"
max = 4
stretch = true
