# Crossings of the field study's corners for the crossing tests

[[corner]]
name = "far_low"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"
kept = true

[[corner]]
name = "near_bias_low"
process = "tt"
vdd = 1.8
temp = 27
bias = 0.9
kept = false
