v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring: current-starved three-stage ring with 4-bit MIM band bank} 0 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -530 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=vctl}
C {devices/ipin.sym} -400 -450 0 0 {name=p4 lab=i_osc}
C {devices/ipin.sym} -400 -420 0 0 {name=p5 lab=b0}
C {devices/ipin.sym} -400 -390 0 0 {name=p6 lab=b1}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=b2}
C {devices/ipin.sym} -400 -330 0 0 {name=p8 lab=b3}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=osc}
T {bias: V-to-I and tail mirror} -220 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -100 0 0 {name=MN3 L=1 W=20 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l1 lab=vctl}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l2 lab=vi}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l3 lab=src_vi}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l4 lab=vss}
T {V-to-I, wide lvt to conduct at 0.45 V} -130 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -180 -10 0 0 {name=R3 W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -40 0 1 {name=l5 lab=src_vi}
C {devices/lab_pin.sym} -180 20 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -200 -10 0 0 {name=l7 lab=vss}
T {sets Kvco, tracks the loop filter resistor} -140 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 lab=vi}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l9 lab=vi}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l10 lab=src_vd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l11 lab=vdd}
T {lvt diode, 4:1 into the input} 70 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 -190 0 0 {name=R4 W=1.0 L=21.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l13 lab=src_vd}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MP2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l15 lab=vi}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l16 lab=i_osc}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l17 lab=src_vm}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l18 lab=vdd}
T {adds a quarter of the V-to-I current} 270 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 220 -190 0 0 {name=R5 W=0.35 L=31.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l20 lab=src_vm}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MN1 L=1 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l22 lab=i_osc}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l23 lab=i_osc}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l24 lab=src_in}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l25 lab=vss}
T {lvt input diode, long for flicker} 470 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 -10 0 0 {name=R1 W=0.35 L=21.73 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l26 lab=src_in}
C {devices/lab_pin.sym} 420 20 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l28 lab=vss}
T {0.3 V at the top of the window} 460 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MN2 L=1 W=76 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l29 lab=i_osc}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l30 lab=rail}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l31 lab=src_tail}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l32 lab=vss}
T {tail 25:1, starves all three stages} 670 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 620 -10 0 0 {name=R2 W=2.0 L=3.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l33 lab=src_tail}
C {devices/lab_pin.sym} 620 20 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=CR W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l36 lab=rail}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l37 lab=vss}
T {holds the starved rail} 840 -110 0 0 0.15 0.15 {}
T {stage 1} -220 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 300 0 0 {name=MP10 L=0.35 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -220 300 0 0 {name=l38 lab=ring1}
C {devices/lab_pin.sym} -180 330 0 1 {name=l39 lab=ring2}
C {devices/lab_pin.sym} -180 270 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} -180 300 0 1 {name=l41 lab=vdd}
T {lvt pull-up, switches from the raised rail} -130 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 420 0 0 {name=MN10 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 420 0 0 {name=l42 lab=ring1}
C {devices/lab_pin.sym} -180 390 0 1 {name=l43 lab=ring2}
C {devices/lab_pin.sym} -180 450 0 1 {name=l44 lab=rail}
C {devices/lab_pin.sym} -180 420 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=CF1 W=3.0 L=3.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 330 0 1 {name=l46 lab=ring2}
C {devices/lab_pin.sym} 0 390 0 1 {name=l47 lab=vss}
T {fixed load sets band 0} 40 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 700 0 0 {name=C10 W=1.45 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -200 670 0 1 {name=l48 lab=ring2}
C {devices/lab_pin.sym} -200 730 0 1 {name=l49 lab=bank10}
T {band bit 0, binary area} -160 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 800 0 0 {name=MS10 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 800 0 0 {name=l50 lab=b0}
C {devices/lab_pin.sym} -200 770 0 1 {name=l51 lab=bank10}
C {devices/lab_pin.sym} -200 830 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} -200 800 0 1 {name=l53 lab=vss}
T {switch scaled with its cap} -150 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -90 700 0 0 {name=C11 W=2.9 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -90 670 0 1 {name=l54 lab=ring2}
C {devices/lab_pin.sym} -90 730 0 1 {name=l55 lab=bank11}
T {band bit 1, binary area} -50 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -110 800 0 0 {name=MS11 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 800 0 0 {name=l56 lab=b1}
C {devices/lab_pin.sym} -90 770 0 1 {name=l57 lab=bank11}
C {devices/lab_pin.sym} -90 830 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} -90 800 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 700 0 0 {name=C12 W=2.9 L=2.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l60 lab=ring2}
C {devices/lab_pin.sym} 20 730 0 1 {name=l61 lab=bank12}
T {band bit 2, binary area} 60 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MS12 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l62 lab=b2}
C {devices/lab_pin.sym} 20 770 0 1 {name=l63 lab=bank12}
C {devices/lab_pin.sym} 20 830 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 130 700 0 0 {name=C13 W=5.8 L=2.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 130 670 0 1 {name=l66 lab=ring2}
C {devices/lab_pin.sym} 130 730 0 1 {name=l67 lab=bank13}
T {band bit 3, binary area} 170 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 110 800 0 0 {name=MS13 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 90 800 0 0 {name=l68 lab=b3}
C {devices/lab_pin.sym} 130 770 0 1 {name=l69 lab=bank13}
C {devices/lab_pin.sym} 130 830 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 130 800 0 1 {name=l71 lab=vss}
T {stage 2} 230 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 300 0 0 {name=MP11 L=0.35 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 230 300 0 0 {name=l72 lab=ring2}
C {devices/lab_pin.sym} 270 330 0 1 {name=l73 lab=ring3}
C {devices/lab_pin.sym} 270 270 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 270 300 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 420 0 0 {name=MN11 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 420 0 0 {name=l76 lab=ring2}
C {devices/lab_pin.sym} 270 390 0 1 {name=l77 lab=ring3}
C {devices/lab_pin.sym} 270 450 0 1 {name=l78 lab=rail}
C {devices/lab_pin.sym} 270 420 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 360 0 0 {name=CF2 W=3.0 L=3.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 450 330 0 1 {name=l80 lab=ring3}
C {devices/lab_pin.sym} 450 390 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 700 0 0 {name=C20 W=1.45 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 250 670 0 1 {name=l82 lab=ring3}
C {devices/lab_pin.sym} 250 730 0 1 {name=l83 lab=bank20}
C {sky130_fd_pr/nfet_01v8.sym} 230 800 0 0 {name=MS20 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 210 800 0 0 {name=l84 lab=b0}
C {devices/lab_pin.sym} 250 770 0 1 {name=l85 lab=bank20}
C {devices/lab_pin.sym} 250 830 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 250 800 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 700 0 0 {name=C21 W=2.9 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 360 670 0 1 {name=l88 lab=ring3}
C {devices/lab_pin.sym} 360 730 0 1 {name=l89 lab=bank21}
C {sky130_fd_pr/nfet_01v8.sym} 340 800 0 0 {name=MS21 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 800 0 0 {name=l90 lab=b1}
C {devices/lab_pin.sym} 360 770 0 1 {name=l91 lab=bank21}
C {devices/lab_pin.sym} 360 830 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 360 800 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 470 700 0 0 {name=C22 W=2.9 L=2.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 470 670 0 1 {name=l94 lab=ring3}
C {devices/lab_pin.sym} 470 730 0 1 {name=l95 lab=bank22}
C {sky130_fd_pr/nfet_01v8.sym} 450 800 0 0 {name=MS22 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 800 0 0 {name=l96 lab=b2}
C {devices/lab_pin.sym} 470 770 0 1 {name=l97 lab=bank22}
C {devices/lab_pin.sym} 470 830 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 470 800 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 700 0 0 {name=C23 W=5.8 L=2.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 580 670 0 1 {name=l100 lab=ring3}
C {devices/lab_pin.sym} 580 730 0 1 {name=l101 lab=bank23}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=MS23 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 800 0 0 {name=l102 lab=b3}
C {devices/lab_pin.sym} 580 770 0 1 {name=l103 lab=bank23}
C {devices/lab_pin.sym} 580 830 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 580 800 0 1 {name=l105 lab=vss}
T {stage 3} 680 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MP12 L=0.35 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 300 0 0 {name=l106 lab=ring3}
C {devices/lab_pin.sym} 720 330 0 1 {name=l107 lab=ring1}
C {devices/lab_pin.sym} 720 270 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 720 300 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=MN12 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 420 0 0 {name=l110 lab=ring3}
C {devices/lab_pin.sym} 720 390 0 1 {name=l111 lab=ring1}
C {devices/lab_pin.sym} 720 450 0 1 {name=l112 lab=rail}
C {devices/lab_pin.sym} 720 420 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 360 0 0 {name=CF3 W=3.0 L=3.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 330 0 1 {name=l114 lab=ring1}
C {devices/lab_pin.sym} 900 390 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=C30 W=1.45 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 670 0 1 {name=l116 lab=ring1}
C {devices/lab_pin.sym} 700 730 0 1 {name=l117 lab=bank30}
C {sky130_fd_pr/nfet_01v8.sym} 680 800 0 0 {name=MS30 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 800 0 0 {name=l118 lab=b0}
C {devices/lab_pin.sym} 700 770 0 1 {name=l119 lab=bank30}
C {devices/lab_pin.sym} 700 830 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 700 800 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 810 700 0 0 {name=C31 W=2.9 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 810 670 0 1 {name=l122 lab=ring1}
C {devices/lab_pin.sym} 810 730 0 1 {name=l123 lab=bank31}
C {sky130_fd_pr/nfet_01v8.sym} 790 800 0 0 {name=MS31 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 800 0 0 {name=l124 lab=b1}
C {devices/lab_pin.sym} 810 770 0 1 {name=l125 lab=bank31}
C {devices/lab_pin.sym} 810 830 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 810 800 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 700 0 0 {name=C32 W=2.9 L=2.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 1 {name=l128 lab=ring1}
C {devices/lab_pin.sym} 920 730 0 1 {name=l129 lab=bank32}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MS32 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 800 0 0 {name=l130 lab=b2}
C {devices/lab_pin.sym} 920 770 0 1 {name=l131 lab=bank32}
C {devices/lab_pin.sym} 920 830 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1030 700 0 0 {name=C33 W=5.8 L=2.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1030 670 0 1 {name=l134 lab=ring1}
C {devices/lab_pin.sym} 1030 730 0 1 {name=l135 lab=bank33}
C {sky130_fd_pr/nfet_01v8.sym} 1010 800 0 0 {name=MS33 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 990 800 0 0 {name=l136 lab=b3}
C {devices/lab_pin.sym} 1030 770 0 1 {name=l137 lab=bank33}
C {devices/lab_pin.sym} 1030 830 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1030 800 0 1 {name=l139 lab=vss}
T {buffer to full swing} 1150 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MPB L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l140 lab=ring1}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l141 lab=osc}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l143 lab=vdd}
T {lvt, threshold near mid swing} 1270 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MNB L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l144 lab=ring1}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l145 lab=osc}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l147 lab=vss}
T {weak, its input low sits at the rail} 1270 410 0 0 0.15 0.15 {}
