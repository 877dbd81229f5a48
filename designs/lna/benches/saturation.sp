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
let mcg_vds = @m.xlna.xmcg.msky130_fd_pr__nfet_01v8[vds]
let mcg = mcg_vds - @m.xlna.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
let mcs_vds = @m.xlna.xmcs.msky130_fd_pr__nfet_01v8[vds]
let mcs = mcs_vds - @m.xlna.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
let mbg_vds = @m.xlna.xmbg.msky130_fd_pr__nfet_01v8[vds]
let mbg = mbg_vds - @m.xlna.xmbg.msky130_fd_pr__nfet_01v8[vdsat]
let mbs_vds = @m.xlna.xmbs.msky130_fd_pr__nfet_01v8[vds]
let mbs = mbs_vds - @m.xlna.xmbs.msky130_fd_pr__nfet_01v8[vdsat]
let mkg_vds = @m.xlna.xmkg.msky130_fd_pr__nfet_01v8[vds]
let mkg = mkg_vds - @m.xlna.xmkg.msky130_fd_pr__nfet_01v8[vdsat]
let mkc_vds = @m.xlna.xmkc.msky130_fd_pr__nfet_01v8[vds]
let mkc = mkc_vds - @m.xlna.xmkc.msky130_fd_pr__nfet_01v8[vdsat]
let mkbs_vds = @m.xlna.xmkbs.msky130_fd_pr__nfet_01v8[vds]
let mkbs = mkbs_vds - @m.xlna.xmkbs.msky130_fd_pr__nfet_01v8[vdsat]
echo "mcg_saturation_v = $&mcg"
echo "mcs_saturation_v = $&mcs"
echo "mbg_saturation_v = $&mbg"
echo "mbs_saturation_v = $&mbs"
echo "mkg_saturation_v = $&mkg"
echo "mkc_saturation_v = $&mkc"
echo "mkbs_saturation_v = $&mkbs"
echo "mcg_vds_v = $&mcg_vds"
echo "mcs_vds_v = $&mcs_vds"
echo "mbg_vds_v = $&mbg_vds"
echo "mbs_vds_v = $&mbs_vds"
echo "mkg_vds_v = $&mkg_vds"
echo "mkc_vds_v = $&mkc_vds"
echo "mkbs_vds_v = $&mkbs_vds"
.endc
.end
