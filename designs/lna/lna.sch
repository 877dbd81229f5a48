v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mcg
L=l_gate
W=w_finger
nf=1
ad="'w_finger*0.29'"
pd="'2*(w_finger+0.29)'"
as="'w_finger*0.29'"
ps="'2*(w_finger+0.29)'"
nrd="'0.29/w_finger'" nrs="'0.29/w_finger'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=nf_cg}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=dg}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mcs
L=l_gate
W=w_finger
nf=1
ad="'w_finger*0.29'"
pd="'2*(w_finger+0.29)'"
as="'w_finger*0.29'"
ps="'2*(w_finger+0.29)'"
nrd="'0.29/w_finger'" nrs="'0.29/w_finger'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=nf_cs}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mbg
L=l_gate
W=w_finger
nf=1
ad="'w_finger*0.29'"
pd="'2*(w_finger+0.29)'"
as="'w_finger*0.29'"
ps="'2*(w_finger+0.29)'"
nrd="'0.29/w_finger'" nrs="'0.29/w_finger'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=nf_bg}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=sbg}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mbs
L=l_gate
W=w_finger
nf=1
ad="'w_finger*0.29'"
pd="'2*(w_finger+0.29)'"
as="'w_finger*0.29'"
ps="'2*(w_finger+0.29)'"
nrd="'0.29/w_finger'" nrs="'0.29/w_finger'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=nf_bs}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l13 sig_type=std_logic lab=dbs}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l14 sig_type=std_logic lab=ibcs}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=Rcg
W=rcg_w
L=rcg_l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l18 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=Rcs
W=rcs_w
L=rcs_l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=Rb
W=rb_w
L=rb_l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l23 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 200 330 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=Rg
W=rg_w
L=rg_l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l26 sig_type=std_logic lab=ibcs}
C {devices/lab_pin.sym} 600 330 0 0 {name=l27 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 580 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=Rbr
W=rbr_w
L=rbr_l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l29 sig_type=std_logic lab=sbg}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 300 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=Cin model=cap_mim_m3_1 W=cin_w L=cin_l MF=cin_n spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l32 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l33 sig_type=std_logic lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=Cc model=cap_mim_m3_1 W=cc_w L=cc_l MF=cc_n spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l34 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l35 sig_type=std_logic lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 300 0 0 {name=Cb model=cap_mim_m3_1 W=cb_w L=cb_l MF=cb_n spiceprefix=X}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l36 sig_type=std_logic lab=ibcg}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=Mkg
L=l_gate
W=w_finger
nf=1
ad="'w_finger*0.29'"
pd="'2*(w_finger+0.29)'"
as="'w_finger*0.29'"
ps="'2*(w_finger+0.29)'"
nrd="'0.29/w_finger'" nrs="'0.29/w_finger'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=nf_kg}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l40 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l41 sig_type=std_logic lab=vkg}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l42 sig_type=std_logic lab=dg}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=Mkc
L=l_gate
W=w_finger
nf=1
ad="'w_finger*0.29'"
pd="'2*(w_finger+0.29)'"
as="'w_finger*0.29'"
ps="'2*(w_finger+0.29)'"
nrd="'0.29/w_finger'" nrs="'0.29/w_finger'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=nf_kc}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l44 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l45 sig_type=std_logic lab=vkc}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l46 sig_type=std_logic lab=dc}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=Mkbs
L=l_gate
W=w_finger
nf=1
ad="'w_finger*0.29'"
pd="'2*(w_finger+0.29)'"
as="'w_finger*0.29'"
ps="'2*(w_finger+0.29)'"
nrd="'0.29/w_finger'" nrs="'0.29/w_finger'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=nf_kbs}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l48 sig_type=std_logic lab=ibcs}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l49 sig_type=std_logic lab=vkc}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l50 sig_type=std_logic lab=dbs}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 -300 0 0 {name=Rkg1
W=rkg1_w
L=rkg1_l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=l53 sig_type=std_logic lab=vkg}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 -100 0 0 {name=Rkg2
W=rkg2_w
L=rkg2_l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -130 0 0 {name=l55 sig_type=std_logic lab=vkg}
C {devices/lab_pin.sym} 2600 -70 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 -300 0 0 {name=Rkc1
W=rkc1_w
L=rkc1_l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 -330 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3000 -270 0 0 {name=l59 sig_type=std_logic lab=vkc}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 -100 0 0 {name=Rkc2
W=rkc2_w
L=rkc2_l
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 -130 0 0 {name=l61 sig_type=std_logic lab=vkc}
C {devices/lab_pin.sym} 3000 -70 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 300 0 0 {name=Ckg model=cap_mim_m3_1 W=ckg_w L=ckg_l MF=ckg_n spiceprefix=X}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l64 sig_type=std_logic lab=vkg}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 300 0 0 {name=Ckc model=cap_mim_m3_1 W=ckc_w L=ckc_l MF=ckc_n spiceprefix=X}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l66 sig_type=std_logic lab=vkc}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=ibcg}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=ibcs}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {devices/code_shown.sym} -400 400 0 0 {name=sizes only_toplevel=false value=".include lna.param"}
