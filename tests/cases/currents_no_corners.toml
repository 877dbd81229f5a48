# a currents file without its corner tables
config = "signoff/lna.toml"
netlist = "build/netlist/lna.spice"
made = "2026-12-24 09:02 UTC"

# at tt, against the replica ratios times the pin currents:
# net vdd: idd 5.3732 mA, 1.014 times 5.3 mA from the pins
# net vss: idd 5.3732 mA, 1.014 times 5.3 mA from the pins
# net outp: mkg 0.95022 mA, 0.960 times 0.99 mA from the pins
# net dg: mcg 0.95022 mA, 0.960 times 0.99 mA from the pins
# net x: mcg 0.95022 mA, 0.960 times 0.99 mA from the pins
# net outn: mkc 3.973 mA, 1.014 times 3.92 mA from the pins
# net dc: mcs 3.973 mA, 1.014 times 3.92 mA from the pins
# net ibcg: mbg 0.11 mA, 1.000 times 0.11 mA from the pins
# net sbg: mbg 0.11 mA, 1.000 times 0.11 mA from the pins
# net ibcs: mkbs 0.28 mA, 1.000 times 0.28 mA from the pins
# net dbs: mbs 0.28 mA, 1.000 times 0.28 mA from the pins
# net vkg: rkg1 0.030002 mA, a divider, held only by the vdd pin sum
# net vkc: rkc1 0.029999 mA, a divider, held only by the vdd pin sum
# net g: no DC
# net in: no DC
# device mcg: mcg 0.95022 mA, 0.960 times 0.99 mA from the pins
# device mcs: mcs 3.973 mA, 1.014 times 3.92 mA from the pins
# device mbg: mbg 0.11 mA, 1.000 times 0.11 mA from the pins
# device mbs: mbs 0.28 mA, 1.000 times 0.28 mA from the pins
# device mkg: mkg 0.95022 mA, 0.960 times 0.99 mA from the pins
# device mkc: mkc 3.973 mA, 1.014 times 3.92 mA from the pins
# device mkbs: mkbs 0.28 mA, 1.000 times 0.28 mA from the pins

# largest over the corners, where the gate and capacitor nets carry no DC
[net]
vdd = { ma = 5.61138, corner = "ff_hot" }
vss = { ma = 5.61138, corner = "ff_hot" }
outp = { ma = 0.988604, corner = "ff_hot" }
dg = { ma = 0.988601, corner = "ff_hot" }
x = { ma = 0.988601, corner = "ff_hot" }
outn = { ma = 4.16861, corner = "ff_cold" }
dc = { ma = 4.16861, corner = "ff_cold" }
ibcg = { ma = 0.11, corner = "tt" }
sbg = { ma = 0.11, corner = "tt" }
ibcs = { ma = 0.28, corner = "tt" }
dbs = { ma = 0.28, corner = "tt" }
vkg = { ma = 0.0367229, corner = "ff_cold" }
vkc = { ma = 0.0367198, corner = "ff_cold" }
g = { ma = 0, corner = "all" }
in = { ma = 0, corner = "all" }

[device]
mcg = { ma = 0.988601, corner = "ff_hot" }
mcs = { ma = 4.16861, corner = "ff_cold" }
mbg = { ma = 0.11, corner = "tt" }
mbs = { ma = 0.28, corner = "tt" }
mkg = { ma = 0.988604, corner = "ff_hot" }
mkc = { ma = 4.16861, corner = "ff_cold" }
mkbs = { ma = 0.28, corner = "tt" }

