Saturation test: V_DS and V_DSAT of every transistor printed apart, in the saturation bench's circuit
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
print @m.xlna.xmcg.msky130_fd_pr__nfet_01v8[vds] @m.xlna.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xlna.xmcs.msky130_fd_pr__nfet_01v8[vds] @m.xlna.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xlna.xmbg.msky130_fd_pr__nfet_01v8[vds] @m.xlna.xmbg.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xlna.xmbs.msky130_fd_pr__nfet_01v8[vds] @m.xlna.xmbs.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xlna.xmkg.msky130_fd_pr__nfet_01v8[vds] @m.xlna.xmkg.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xlna.xmkc.msky130_fd_pr__nfet_01v8[vds] @m.xlna.xmkc.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xlna.xmkbs.msky130_fd_pr__nfet_01v8[vds] @m.xlna.xmkbs.msky130_fd_pr__nfet_01v8[vdsat]
print v(outp) v(outn) v(ibcg) v(ibcs) v(xlna.x) v(xlna.dg) v(xlna.dc) v(xlna.dbs) v(xlna.sbg)
.endc
