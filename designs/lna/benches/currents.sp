LNA branch currents at the operating point, for the current-density check
.include ../lna.param

* zero-volt sources in every pin that carries DC split the bias sources from the block's own current
Vdd vdd 0 {vdd}
Vpin_vdd vdd vdd_pin dc 0
Vpin_vss vss_pin 0 dc 0
Ibcg vdd ibcg_src {i_cg_bias}
Vpin_ibcg ibcg_src ibcg dc 0
Ibcs vdd ibcs_src {i_cs_bias}
Vpin_ibcs ibcs_src ibcs dc 0
Vsrc src 0 dc 0
Rsrc src in 50
Coutp outp 0 50f
Coutn outn 0 50f
Xlna in outp outn ibcg ibcs vdd_pin vss_pin lna

.control
op
let idd = -i(vdd) * 1e3
let vdd_pin = i(vpin_vdd) * 1e3
let vss_pin = i(vpin_vss) * 1e3
let ibcg_pin = i(vpin_ibcg) * 1e3
let ibcs_pin = i(vpin_ibcs) * 1e3
let mcg = @m.xlna.xmcg.msky130_fd_pr__nfet_01v8[id] * 1e3
let mcs = @m.xlna.xmcs.msky130_fd_pr__nfet_01v8[id] * 1e3
let mbg = @m.xlna.xmbg.msky130_fd_pr__nfet_01v8[id] * 1e3
let mbs = @m.xlna.xmbs.msky130_fd_pr__nfet_01v8[id] * 1e3
let mkg = @m.xlna.xmkg.msky130_fd_pr__nfet_01v8[id] * 1e3
let mkc = @m.xlna.xmkc.msky130_fd_pr__nfet_01v8[id] * 1e3
let mkbs = @m.xlna.xmkbs.msky130_fd_pr__nfet_01v8[id] * 1e3

* the upper resistor of each divider has its r0 head on the tap, so its body current is negated
let rkg1 = -@r.xlna.xrkg1.rbody[i] * 1e3
let rkc1 = -@r.xlna.xrkc1.rbody[i] * 1e3

echo "idd_ma = $&idd"
echo "vdd_pin_ma = $&vdd_pin"
echo "vss_pin_ma = $&vss_pin"
echo "ibcg_pin_ma = $&ibcg_pin"
echo "ibcs_pin_ma = $&ibcs_pin"
echo "mcg_ma = $&mcg"
echo "mcs_ma = $&mcs"
echo "mbg_ma = $&mbg"
echo "mbs_ma = $&mbs"
echo "mkg_ma = $&mkg"
echo "mkc_ma = $&mkc"
echo "mkbs_ma = $&mkbs"
echo "rkg1_ma = $&rkg1"
echo "rkc1_ma = $&rkc1"
.endc
.end
