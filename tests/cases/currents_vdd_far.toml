# a currents file whose vdd is far from its own idd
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
vdd = { ma = 2.1, corner = "ff_hot" }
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

[corner.tt]
idd = 5.3732
vdd_pin = 4.9832
vss_pin = 5.3732
ibcg_pin = 0.11
ibcs_pin = 0.28
mcg = 0.950219
mcs = 3.97298
mbg = 0.11
mbs = 0.28
mkg = 0.950219
mkc = 3.97298
mkbs = 0.28
rkg1 = 0.0300018
rkc1 = 0.0299993

[corner.ss_cold]
idd = 5.29942
vdd_pin = 4.90942
vss_pin = 5.29942
ibcg_pin = 0.11
ibcs_pin = 0.28
mcg = 0.927938
mcs = 3.92824
mbg = 0.11
mbs = 0.28
mkg = 0.927938
mkc = 3.92824
mkbs = 0.28
rkg1 = 0.0266214
rkc1 = 0.0266192

[corner.ss_hot]
idd = 5.32015
vdd_pin = 4.93015
vss_pin = 5.32015
ibcg_pin = 0.11
ibcs_pin = 0.28
mcg = 0.953384
mcs = 3.92792
mbg = 0.11
mbs = 0.279999
mkg = 0.953388
mkc = 3.92793
mkbs = 0.28
rkg1 = 0.0244156
rkc1 = 0.0244135

[corner.ff_cold]
idd = 5.60276
vdd_pin = 5.21276
vss_pin = 5.60276
ibcg_pin = 0.11
ibcs_pin = 0.28
mcg = 0.970711
mcs = 4.16861
mbg = 0.11
mbs = 0.28
mkg = 0.970711
mkc = 4.16861
mkbs = 0.28
rkg1 = 0.0367229
rkc1 = 0.0367198

[corner.ff_hot]
idd = 5.61138
vdd_pin = 5.22138
vss_pin = 5.61138
ibcg_pin = 0.11
ibcs_pin = 0.28
mcg = 0.988601
mcs = 4.1654
mbg = 0.11
mbs = 0.279999
mkg = 0.988604
mkc = 4.16541
mkbs = 0.28
rkg1 = 0.0336812
rkc1 = 0.0336784

[corner.ss_low_hot_lv]
idd = 5.35296
vdd_pin = 4.96296
vss_pin = 5.35296
ibcg_pin = 0.11
ibcs_pin = 0.28
mcg = 0.952564
mcs = 3.94521
mbg = 0.11
mbs = 0.279999
mkg = 0.952568
mkc = 3.94522
mkbs = 0.28
rkg1 = 0.0325843
rkc1 = 0.0325816

[corner.ss_low_hot_hv]
idd = 5.38334
vdd_pin = 4.99334
vss_pin = 5.38334
ibcg_pin = 0.11
ibcs_pin = 0.28
mcg = 0.967061
mcs = 3.95424
mbg = 0.11
mbs = 0.279999
mkg = 0.967065
mkc = 3.95424
mkbs = 0.28
rkg1 = 0.0360142
rkc1 = 0.0360112

[corner.ff_low_hot_lv]
idd = 5.48962
vdd_pin = 5.09962
vss_pin = 5.48962
ibcg_pin = 0.11
ibcs_pin = 0.28
mcg = 0.955879
mcs = 4.08278
mbg = 0.11
mbs = 0.279999
mkg = 0.955883
mkc = 4.08279
mkbs = 0.28
rkg1 = 0.0304735
rkc1 = 0.0304709
