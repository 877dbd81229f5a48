LNA saturation margin of the input pair, V_DS - V_DSAT of Mcg and Mcs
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
let mcs_vds = @m.xlna.xmcs.msky130_fd_pr__nfet_01v8[vds]
let mcg = mcg_vds - @m.xlna.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
let mcs = mcs_vds - @m.xlna.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
let mcg_nodes = v(outp) - v(xlna.x)
let mcs_nodes = v(outn)
echo "mcg_saturation_v = $&mcg"
echo "mcs_saturation_v = $&mcs"
echo "mcg_vds_v = $&mcg_vds"
echo "mcs_vds_v = $&mcs_vds"
echo "mcg_nodes_v = $&mcg_nodes"
echo "mcs_nodes_v = $&mcs_nodes"
.endc
.end
