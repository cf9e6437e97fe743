v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring: three-stage ring on a shared starved rail, 4-bit MIM band bank} 0 -720 0 0 0.4 0.4 {}
T {i_osc is the filtered tail gate from the bias cell. The V-to-I drives its own tail, so vctl reaches the rail without the filter.} 0 -680 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -530 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -500 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -470 0 0 {name=p3 lab=vctl}
C {devices/ipin.sym} -400 -440 0 0 {name=p4 lab=i_osc}
C {devices/ipin.sym} -400 -410 0 0 {name=p5 lab=b0}
C {devices/ipin.sym} -400 -380 0 0 {name=p6 lab=b1}
C {devices/ipin.sym} -400 -350 0 0 {name=p7 lab=b2}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=b3}
C {devices/opin.sym} -400 -290 0 0 {name=p9 lab=osc}
T {V-to-I} -220 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN3 L=1 W=20 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l1 lab=vctl}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vi}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 lab=src_vi}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
T {wide lvt to conduct at 0.45 V} 50 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 60 0 0 {name=R3 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 30 0 1 {name=l5 lab=src_vi}
C {devices/lab_pin.sym} 260 90 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 240 60 0 0 {name=l7 lab=vss}
T {sets the gain, tracks the loop filter resistor} 310 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 60 0 0 {name=MN5 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 60 0 0 {name=l8 lab=i_osc}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 lab=vi}
C {devices/lab_pin.sym} 540 90 0 1 {name=l10 lab=src_k}
C {devices/lab_pin.sym} 540 60 0 1 {name=l11 lab=vss}
T {standing current keeps the mirrors linear at the window bottom} 570 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 780 60 0 0 {name=R7 W=0.35 L=50.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 30 0 1 {name=l12 lab=src_k}
C {devices/lab_pin.sym} 780 90 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 760 60 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 60 0 0 {name=MP1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l15 lab=vi}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l16 lab=src_vd}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l17 lab=vi}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l18 lab=vdd}
T {lvt diode} 1090 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 60 0 0 {name=R4 W=1.0 L=21.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1300 90 0 1 {name=l20 lab=src_vd}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 60 0 0 {name=MP2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l22 lab=vi}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l23 lab=src_vm}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l24 lab=vn}
C {devices/lab_pin.sym} 1580 60 0 1 {name=l25 lab=vdd}
T {1:1 copy} 1610 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1820 60 0 0 {name=R5 W=1.0 L=21.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l27 lab=src_vm}
C {devices/lab_pin.sym} 1800 60 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 60 0 0 {name=MN1 L=1 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 60 0 0 {name=l29 lab=vn}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l30 lab=vn}
C {devices/lab_pin.sym} 2100 90 0 1 {name=l31 lab=src_in}
C {devices/lab_pin.sym} 2100 60 0 1 {name=l32 lab=vss}
T {input diode of the tuning tail} 2130 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2340 60 0 0 {name=R1 W=0.35 L=16.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2340 30 0 1 {name=l33 lab=src_in}
C {devices/lab_pin.sym} 2340 90 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2320 60 0 0 {name=l35 lab=vss}
T {Tails} -220 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MN4 L=1 W=18 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 320 0 0 {name=l36 lab=vn}
C {devices/lab_pin.sym} 20 290 0 1 {name=l37 lab=rail}
C {devices/lab_pin.sym} 20 350 0 1 {name=l38 lab=src_tv}
C {devices/lab_pin.sym} 20 320 0 1 {name=l39 lab=vss}
T {tuning tail, 6:1} 50 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 320 0 0 {name=R6 W=2.1 L=16.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 290 0 1 {name=l40 lab=src_tv}
C {devices/lab_pin.sym} 260 350 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 240 320 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 320 0 0 {name=MN2 L=1 W=75 nf=25 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 320 0 0 {name=l43 lab=i_osc}
C {devices/lab_pin.sym} 540 290 0 1 {name=l44 lab=rail}
C {devices/lab_pin.sym} 540 350 0 1 {name=l45 lab=src_tail}
C {devices/lab_pin.sym} 540 320 0 1 {name=l46 lab=vss}
T {fixed tail, 25 fingers matched to the bias replica} 570 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 780 320 0 0 {name=R2 W=2.0 L=3.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 290 0 1 {name=l47 lab=src_tail}
C {devices/lab_pin.sym} 780 350 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 760 320 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 320 0 0 {name=CR W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l50 lab=rail}
C {devices/lab_pin.sym} 1040 350 0 1 {name=l51 lab=vss}
T {holds the starved rail} 1090 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 320 0 0 {name=CF W=24.5 L=24.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l300 lab=i_osc}
C {devices/lab_pin.sym} 1300 350 0 1 {name=l301 lab=vss}
T {i_osc filter capacitor, on the ring's own ground} 1350 360 0 0 0.15 0.15 {}
T {stage 1} -220 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 580 0 0 {name=MP10 L=0.35 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 580 0 0 {name=l52 lab=ring1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 20 610 0 1 {name=l54 lab=ring2}
C {devices/lab_pin.sym} 20 580 0 1 {name=l55 lab=vdd}
T {lvt pull-up from vdd} 50 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 580 0 0 {name=MN10 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 580 0 0 {name=l56 lab=ring1}
C {devices/lab_pin.sym} 280 550 0 1 {name=l57 lab=ring2}
C {devices/lab_pin.sym} 280 610 0 1 {name=l58 lab=rail}
C {devices/lab_pin.sym} 280 580 0 1 {name=l59 lab=vss}
T {lvt, lifts the rail for tail headroom} 310 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 580 0 0 {name=CF1 W=2.6 L=2.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 550 0 1 {name=l60 lab=ring2}
C {devices/lab_pin.sym} 520 610 0 1 {name=l61 lab=vss}
T {fixed load sets band 0} 570 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 580 0 0 {name=C10 W=1.65 L=1.65 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 780 550 0 1 {name=l62 lab=ring2}
C {devices/lab_pin.sym} 780 610 0 1 {name=l63 lab=bank10}
T {band bit 0, binary area} 830 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 580 0 0 {name=MS10 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l64 lab=b0}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l65 lab=bank10}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1060 580 0 1 {name=l67 lab=vss}
T {switch scaled with its cap} 1090 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 580 0 0 {name=C11 W=3.3 L=1.65 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l68 lab=ring2}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l69 lab=bank11}
T {band bit 1, binary area} 1350 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 580 0 0 {name=MS11 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l70 lab=b1}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l71 lab=bank11}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1580 580 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 580 0 0 {name=C12 W=3.3 L=3.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l74 lab=ring2}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l75 lab=bank12}
T {band bit 2, binary area} 1870 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 580 0 0 {name=MS12 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 580 0 0 {name=l76 lab=b2}
C {devices/lab_pin.sym} 2100 550 0 1 {name=l77 lab=bank12}
C {devices/lab_pin.sym} 2100 610 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2100 580 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 580 0 0 {name=C13 W=6.6 L=3.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 550 0 1 {name=l80 lab=ring2}
C {devices/lab_pin.sym} 2340 610 0 1 {name=l81 lab=bank13}
T {band bit 3, binary area} 2390 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 580 0 0 {name=MS13 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 580 0 0 {name=l82 lab=b3}
C {devices/lab_pin.sym} 2620 550 0 1 {name=l83 lab=bank13}
C {devices/lab_pin.sym} 2620 610 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2620 580 0 1 {name=l85 lab=vss}
T {stage 2} -220 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 840 0 0 {name=MP11 L=0.35 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 840 0 0 {name=l86 lab=ring2}
C {devices/lab_pin.sym} 20 810 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 20 870 0 1 {name=l88 lab=ring3}
C {devices/lab_pin.sym} 20 840 0 1 {name=l89 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 840 0 0 {name=MN11 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 840 0 0 {name=l90 lab=ring2}
C {devices/lab_pin.sym} 280 810 0 1 {name=l91 lab=ring3}
C {devices/lab_pin.sym} 280 870 0 1 {name=l92 lab=rail}
C {devices/lab_pin.sym} 280 840 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 840 0 0 {name=CF2 W=2.6 L=2.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 810 0 1 {name=l94 lab=ring3}
C {devices/lab_pin.sym} 520 870 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 840 0 0 {name=C20 W=1.65 L=1.65 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 780 810 0 1 {name=l96 lab=ring3}
C {devices/lab_pin.sym} 780 870 0 1 {name=l97 lab=bank20}
C {sky130_fd_pr/nfet_01v8.sym} 1040 840 0 0 {name=MS20 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l98 lab=b0}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l99 lab=bank20}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 840 0 0 {name=C21 W=3.3 L=1.65 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l102 lab=ring3}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l103 lab=bank21}
C {sky130_fd_pr/nfet_01v8.sym} 1560 840 0 0 {name=MS21 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 840 0 0 {name=l104 lab=b1}
C {devices/lab_pin.sym} 1580 810 0 1 {name=l105 lab=bank21}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1580 840 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 840 0 0 {name=C22 W=3.3 L=3.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l108 lab=ring3}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l109 lab=bank22}
C {sky130_fd_pr/nfet_01v8.sym} 2080 840 0 0 {name=MS22 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 840 0 0 {name=l110 lab=b2}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l111 lab=bank22}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 2100 840 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 840 0 0 {name=C23 W=6.6 L=3.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 810 0 1 {name=l114 lab=ring3}
C {devices/lab_pin.sym} 2340 870 0 1 {name=l115 lab=bank23}
C {sky130_fd_pr/nfet_01v8.sym} 2600 840 0 0 {name=MS23 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 840 0 0 {name=l116 lab=b3}
C {devices/lab_pin.sym} 2620 810 0 1 {name=l117 lab=bank23}
C {devices/lab_pin.sym} 2620 870 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2620 840 0 1 {name=l119 lab=vss}
T {stage 3} -220 1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MP12 L=0.35 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l120 lab=ring3}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l122 lab=ring1}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1100 0 0 {name=MN12 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l124 lab=ring3}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l125 lab=ring1}
C {devices/lab_pin.sym} 280 1130 0 1 {name=l126 lab=rail}
C {devices/lab_pin.sym} 280 1100 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1100 0 0 {name=CF3 W=2.6 L=2.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l128 lab=ring1}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1100 0 0 {name=C30 W=1.65 L=1.65 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1070 0 1 {name=l130 lab=ring1}
C {devices/lab_pin.sym} 780 1130 0 1 {name=l131 lab=bank30}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=MS30 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l132 lab=b0}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l133 lab=bank30}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1060 1100 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1100 0 0 {name=C31 W=3.3 L=1.65 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l136 lab=ring1}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l137 lab=bank31}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1100 0 0 {name=MS31 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l138 lab=b1}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l139 lab=bank31}
C {devices/lab_pin.sym} 1580 1130 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1100 0 0 {name=C32 W=3.3 L=3.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l142 lab=ring1}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l143 lab=bank32}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1100 0 0 {name=MS32 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 1100 0 0 {name=l144 lab=b2}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=l145 lab=bank32}
C {devices/lab_pin.sym} 2100 1130 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 2100 1100 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 1100 0 0 {name=C33 W=6.6 L=3.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 1070 0 1 {name=l148 lab=ring1}
C {devices/lab_pin.sym} 2340 1130 0 1 {name=l149 lab=bank33}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1100 0 0 {name=MS33 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l150 lab=b3}
C {devices/lab_pin.sym} 2620 1070 0 1 {name=l151 lab=bank33}
C {devices/lab_pin.sym} 2620 1130 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 2620 1100 0 1 {name=l153 lab=vss}
T {Output buffer} -220 1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1360 0 0 {name=MPB L=0.35 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l201 lab=ring1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l203 lab=n1}
C {devices/lab_pin.sym} 20 1360 0 1 {name=l204 lab=vdd}
T {lvt, its input low sits at the rail} 50 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1360 0 0 {name=MNB L=0.5 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1360 0 0 {name=l205 lab=ring1}
C {devices/lab_pin.sym} 280 1330 0 1 {name=l206 lab=n1}
C {devices/lab_pin.sym} 280 1390 0 1 {name=l207 lab=nst}
C {devices/lab_pin.sym} 280 1360 0 1 {name=l208 lab=vss}
T {weak, starved by MNS} 310 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1360 0 0 {name=MNS L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1360 0 0 {name=l209 lab=vdcc}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l210 lab=nst}
C {devices/lab_pin.sym} 540 1390 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 540 1360 0 1 {name=l212 lab=vss}
T {vdcc sets the trip point on the slow fall} 570 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1360 0 0 {name=MPO L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1360 0 0 {name=l213 lab=n1}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 800 1390 0 1 {name=l215 lab=osc}
C {devices/lab_pin.sym} 800 1360 0 1 {name=l216 lab=vdd}
T {drives dtrim} 830 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1360 0 0 {name=MNO L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1360 0 0 {name=l217 lab=n1}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l218 lab=osc}
C {devices/lab_pin.sym} 1060 1390 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1060 1360 0 1 {name=l220 lab=vss}
T {Duty servo} -220 1500 0 0 0.25 0.25 {}
T {The servo holds the mean of osc at half of vdd, so the osc duty is 50 % whatever the ring's edge ratio.} -220 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1620 0 0 {name=RAV W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l221 lab=osc}
C {devices/lab_pin.sym} 0 1650 0 1 {name=l222 lab=avg}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l223 lab=vss}
T {about 100 kOhm} 50 1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1620 0 0 {name=CAV W=3.2 L=3.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1590 0 1 {name=l224 lab=avg}
C {devices/lab_pin.sym} 260 1650 0 1 {name=l225 lab=vss}
T {2 ns average, ripple kept inside the pair range} 310 1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 1620 0 0 {name=RD1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1590 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 520 1650 0 1 {name=l227 lab=vref}
C {devices/lab_pin.sym} 500 1620 0 0 {name=l228 lab=vss}
T {matched pair, vref at vdd/2} 570 1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 780 1620 0 0 {name=RD2 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1590 0 1 {name=l229 lab=vref}
C {devices/lab_pin.sym} 780 1650 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 760 1620 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1620 0 0 {name=CREF W=3.2 L=3.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1590 0 1 {name=l232 lab=vref}
C {devices/lab_pin.sym} 1040 1650 0 1 {name=l233 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1880 0 0 {name=MT L=1 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l234 lab=i_osc}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l235 lab=tail}
C {devices/lab_pin.sym} 20 1910 0 1 {name=l236 lab=src_ot}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l237 lab=vss}
T {half a fixed-tail finger} 50 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 1880 0 0 {name=RT W=0.35 L=16.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1850 0 1 {name=l238 lab=src_ot}
C {devices/lab_pin.sym} 260 1910 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 240 1880 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1880 0 0 {name=MI1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 1880 0 0 {name=l241 lab=vref}
C {devices/lab_pin.sym} 540 1850 0 1 {name=l242 lab=om}
C {devices/lab_pin.sym} 540 1910 0 1 {name=l243 lab=tail}
C {devices/lab_pin.sym} 540 1880 0 1 {name=l244 lab=vss}
T {lvt pair for headroom at 1.71 V} 570 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1880 0 0 {name=MI2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 1880 0 0 {name=l245 lab=avg}
C {devices/lab_pin.sym} 800 1850 0 1 {name=l246 lab=vdcc}
C {devices/lab_pin.sym} 800 1910 0 1 {name=l247 lab=tail}
C {devices/lab_pin.sym} 800 1880 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1880 0 0 {name=MM1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1880 0 0 {name=l249 lab=om}
C {devices/lab_pin.sym} 1060 1850 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 1060 1910 0 1 {name=l251 lab=om}
C {devices/lab_pin.sym} 1060 1880 0 1 {name=l252 lab=vdd}
T {long, for loop gain} 1090 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1880 0 0 {name=MM2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1880 0 0 {name=l253 lab=om}
C {devices/lab_pin.sym} 1320 1850 0 1 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 1320 1910 0 1 {name=l255 lab=vdcc}
C {devices/lab_pin.sym} 1320 1880 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1880 0 0 {name=CC W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1850 0 1 {name=l257 lab=vdcc}
C {devices/lab_pin.sym} 1560 1910 0 1 {name=l258 lab=vdd}
T {dominant pole, about 200 fF, to vdd so that osc runs at once after a supply ramp} 1610 1920 0 0 0.15 0.15 {}
