# a currents file whose mcs device takes its tt current, not its largest
config = "signoff/lna.toml"
netlist = "build/netlist/lna.spice"
made = "2026-12-24 03:39 UTC"

# at tt, against the replica ratios times the pin currents:
# net vdd: idd 3.4809 mA, 1.138 times 3.06 mA from the pins
# net vss: idd 3.4809 mA, 1.138 times 3.06 mA from the pins
# net outp: mcg 1.0143 mA, 1.014 times 1 mA from the pins
# net x: mcg 1.0143 mA, 1.014 times 1 mA from the pins
# net outn: mcs 2.1266 mA, 1.236 times 1.72 mA from the pins
# net ibcg: mbg 0.125 mA, 1.000 times 0.125 mA from the pins
# net sbg: mbg 0.125 mA, 1.000 times 0.125 mA from the pins
# net ibcs: mbs 0.215 mA, 1.000 times 0.215 mA from the pins
# net g: no DC
# net in: no DC
# device mcg: mcg 1.0143 mA, 1.014 times 1 mA from the pins
# device mcs: mcs 2.1266 mA, 1.236 times 1.72 mA from the pins
# device mbg: mbg 0.125 mA, 1.000 times 0.125 mA from the pins
# device mbs: mbs 0.215 mA, 1.000 times 0.215 mA from the pins

# largest over the corners, where the gate and capacitor nets carry no DC
[net]
vdd = { ma = 3.98387, corner = "ff_cold" }
vss = { ma = 3.98387, corner = "ff_cold" }
outp = { ma = 1.06884, corner = "ff_hot" }
x = { ma = 1.06884, corner = "ff_hot" }
outn = { ma = 2.5942, corner = "ff_cold" }
ibcg = { ma = 0.125, corner = "tt" }
sbg = { ma = 0.125, corner = "tt" }
ibcs = { ma = 0.215, corner = "tt" }
g = { ma = 0, corner = "all" }
in = { ma = 0, corner = "all" }

[device]
mcg = { ma = 1.06884, corner = "ff_hot" }
mcs = { ma = 2.12662, corner = "tt" }
mbg = { ma = 0.125, corner = "tt" }
mbs = { ma = 0.215, corner = "tt" }

[corner.tt]
idd = 3.48092
vdd_pin = 3.14092
vss_pin = 3.48092
ibcg_pin = 0.125
ibcs_pin = 0.215
mcg = 1.01431
mcs = 2.12662
mbg = 0.125
mbs = 0.215

[corner.ss_cold]
idd = 3.22054
vdd_pin = 2.88054
vss_pin = 3.22054
ibcg_pin = 0.125
ibcs_pin = 0.215
mcg = 0.981532
mcs = 1.89901
mbg = 0.125
mbs = 0.215

[corner.ss_hot]
idd = 3.20408
vdd_pin = 2.86408
vss_pin = 3.20408
ibcg_pin = 0.125
ibcs_pin = 0.215
mcg = 0.993409
mcs = 1.87066
mbg = 0.125
mbs = 0.215

[corner.ff_cold]
idd = 3.98387
vdd_pin = 3.64387
vss_pin = 3.98387
ibcg_pin = 0.125
ibcs_pin = 0.215
mcg = 1.04967
mcs = 2.5942
mbg = 0.125
mbs = 0.215

[corner.ff_hot]
idd = 3.94265
vdd_pin = 3.60265
vss_pin = 3.94265
ibcg_pin = 0.125
ibcs_pin = 0.215
mcg = 1.06884
mcs = 2.5338
mbg = 0.125
mbs = 0.215

[corner.ss_low_hot_lv]
idd = 3.33433
vdd_pin = 2.99433
vss_pin = 3.33433
ibcg_pin = 0.125
ibcs_pin = 0.215
mcg = 1.00444
mcs = 1.98989
mbg = 0.125
mbs = 0.215

[corner.ss_low_hot_hv]
idd = 3.45596
vdd_pin = 3.11596
vss_pin = 3.45596
ibcg_pin = 0.125
ibcs_pin = 0.215
mcg = 1.01582
mcs = 2.10012
mbg = 0.125
mbs = 0.215

[corner.ff_low_hot_lv]
idd = 3.70961
vdd_pin = 3.36961
vss_pin = 3.70961
ibcg_pin = 0.125
ibcs_pin = 0.215
mcg = 1.04654
mcs = 2.32307
mbg = 0.125
mbs = 0.215
