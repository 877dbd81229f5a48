# a currents file without its corner tables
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
mcs = { ma = 2.5942, corner = "ff_cold" }
mbg = { ma = 0.125, corner = "tt" }
mbs = { ma = 0.215, corner = "tt" }

