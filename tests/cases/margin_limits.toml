# Limits on the analytic fields of the margin tests, with x = (nf_cs - 20) / 20 and y = (nf_cg - 20) / 20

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

# The fake sweep gives ac.u = ac.w = x and noise.v = noise.z = noise.t = y unless a test moves them.
# With spreads of 1, 3, 3 and 1 the first four rows give the best point (0.25, 0.75), score 0.25,
# and with band at a spread of 2 in place of low and high the best point is (0.25, 0.5).

[[spec]]
name = "left"
figure = "ac.u"
min = 0
unit = "fingers"

[[spec]]
name = "right"
figure = "ac.w"
max = 1
unit = "fingers"

[[spec]]
name = "low"
figure = "noise.v"
min = 0
unit = "fingers"

[[spec]]
name = "high"
figure = "noise.z"
max = 1
unit = "fingers"

[[spec]]
name = "band"
figure = "noise.t"
min = 0
max = 1
unit = "fingers"
