LNA operating point: supply current and bias-pin headroom
.include ../lna.param

Vdd vdd 0 {vdd}
Ibcg vdd ibcg {i_cg_bias}
Ibcs vdd ibcs {i_cs_bias}
Vsrc src 0 dc 0
Rsrc src in 50
Coutp outp 0 50f
Coutn outn 0 50f
Xlna in outp outn ibcg ibcs vdd 0 lna

.control
op
let idd = -i(Vdd) * 1e3
let cg_room = v(vdd) - v(ibcg)
let cs_room = v(vdd) - v(ibcs)
echo "idd_ma = $&idd"
echo "ibcg_headroom_v = $&cg_room"
echo "ibcs_headroom_v = $&cs_room"
.endc
.end
