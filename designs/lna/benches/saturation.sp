LNA saturation margin, V_DS - V_DSAT of every transistor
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
let mcg = @m.xlna.xmcg.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
let mcs = @m.xlna.xmcs.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
let mbg = @m.xlna.xmbg.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xmbg.msky130_fd_pr__nfet_01v8[vdsat]
let mbs = @m.xlna.xmbs.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xmbs.msky130_fd_pr__nfet_01v8[vdsat]
let mkg = @m.xlna.xmkg.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xmkg.msky130_fd_pr__nfet_01v8[vdsat]
let mkc = @m.xlna.xmkc.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xmkc.msky130_fd_pr__nfet_01v8[vdsat]
let mkbs = @m.xlna.xmkbs.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xmkbs.msky130_fd_pr__nfet_01v8[vdsat]
let mcg_vds = @m.xlna.xmcg.msky130_fd_pr__nfet_01v8[vds]
let mcs_vds = @m.xlna.xmcs.msky130_fd_pr__nfet_01v8[vds]
let mbs_vds = @m.xlna.xmbs.msky130_fd_pr__nfet_01v8[vds]
let mcg_nodes = v(xlna.dg) - v(xlna.x)
let mcs_nodes = v(xlna.dc)
let vkg = v(xlna.vkg)
let vkc = v(xlna.vkc)
echo "mcg_saturation_v = $&mcg"
echo "mcs_saturation_v = $&mcs"
echo "mbg_saturation_v = $&mbg"
echo "mbs_saturation_v = $&mbs"
echo "mkg_saturation_v = $&mkg"
echo "mkc_saturation_v = $&mkc"
echo "mkbs_saturation_v = $&mkbs"
echo "mcg_vds_v = $&mcg_vds"
echo "mcs_vds_v = $&mcs_vds"
echo "mbs_vds_v = $&mbs_vds"
echo "mcg_nodes_v = $&mcg_nodes"
echo "mcs_nodes_v = $&mcs_nodes"
echo "vkg_v = $&vkg"
echo "vkc_v = $&vkc"
.endc
.end
