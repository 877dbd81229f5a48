* a hand-written stand-in for the extracted LNA: one device of each kind and a resistor or two a net
.subckt lna in outp outn ibcg ibcs vdd vss
X0 in__1 x__cin sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X1 dg__1 ibcg__gate x__source vss__body sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 x__rb vss__rb vss__body sky130_fd_pr__res_high_po_2p85 l=2.23
X3 g__top x__cc sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X4 dc__1 g__gate vss__source vss__body sky130_fd_pr__nfet_01v8 w=5 l=0.15
X5 ibcg__top vss__cb sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X6 outp__1 vkg__1 dg__1 vss__body sky130_fd_pr__nfet_01v8 w=5 l=0.15
X7 outn__1 vkc__1 dc__1 vss__body sky130_fd_pr__nfet_01v8 w=5 l=0.15
Rx1 x__cin x__source 0.99
Rx2 x__cin x__rb 0.5
Rx3 x__cin x__cc 0.1
Rg1 g__top g__gate 4.99
Rv1 vss vss__source 0.99
Rv2 vss vss__rb 3
Rv3 vss vss__cb 3
Rv4 vss vss__body 1
Rb1 ibcg__top ibcg__gate 4.99
Ri1 in in__1 0.1
.ends
