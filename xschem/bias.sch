v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier and Vgs/R core, filtered ring tail gate, vmid} 0 -720 0 0 0.4 0.4 {}
T {The PTAT core and the CTAT core are mixed at the outputs, so i_cp and the tail current stay nearly flat over temperature.} 0 -680 0 0 0.25 0.25 {}
T {Each start-up keeps injecting until a copy of its own core current beats a 2 uA pull-up, so a low-current state cannot hold.} 0 -655 0 0 0.25 0.25 {}
T {i_osc is the ring tail gate through RF. Its capacitor CF sits in the ring, so a ground difference between the cells does not reach the tail. The bypass shorts RF for about 1.5 us after en rises, until both cores have settled. CT is emptied while en is low, so every en rise gets the whole bypass.} 0 -630 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -530 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -500 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -470 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -440 0 0 {name=p4 lab=i_cp}
C {devices/opin.sym} -400 -410 0 0 {name=p5 lab=i_osc}
C {devices/opin.sym} -400 -380 0 0 {name=p6 lab=vmid}
T {PTAT core} -220 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MP1 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l1 lab=pg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 lab=ng}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=vdd}
T {mirror, |Vov| near 0.2 V} 50 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 60 0 0 {name=MP2 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 60 0 0 {name=l5 lab=pg}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 280 90 0 1 {name=l7 lab=pg}
C {devices/lab_pin.sym} 280 60 0 1 {name=l8 lab=vdd}
T {mirror diode} 310 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=MN1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 60 0 0 {name=l9 lab=ng}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 lab=ng}
C {devices/lab_pin.sym} 540 90 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 60 0 1 {name=l12 lab=vss}
T {unit diode, long for matching} 570 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 60 0 0 {name=MN2 L=2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 60 0 0 {name=l13 lab=ng}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 lab=pg}
C {devices/lab_pin.sym} 800 90 0 1 {name=l15 lab=n_rs}
C {devices/lab_pin.sym} 800 60 0 1 {name=l16 lab=vss}
T {K = 4 units} 830 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 60 0 0 {name=RS W=0.35 L=11.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l17 lab=n_rs}
C {devices/lab_pin.sym} 1040 90 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l19 lab=vss}
T {near 12 kOhm for 10 uA} 1090 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 60 0 0 {name=MEN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l20 lab=en}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l22 lab=pg}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l23 lab=vdd}
T {en low holds pg at vdd} 1350 100 0 0 0.15 0.15 {}
T {PTAT start-up} -220 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MS1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 320 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 lab=en}
C {devices/lab_pin.sym} 20 350 0 1 {name=l26 lab=n_su}
C {devices/lab_pin.sym} 20 320 0 1 {name=l27 lab=vdd}
T {pull-up from en, near 2 uA} 50 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=MS2 L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 320 0 0 {name=l28 lab=ng}
C {devices/lab_pin.sym} 280 290 0 1 {name=l29 lab=n_su}
C {devices/lab_pin.sym} 280 350 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 280 320 0 1 {name=l31 lab=vss}
T {senses twice the core current} 310 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=MS3 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 320 0 0 {name=l32 lab=n_su}
C {devices/lab_pin.sym} 540 290 0 1 {name=l33 lab=pg}
C {devices/lab_pin.sym} 540 350 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 540 320 0 1 {name=l35 lab=vss}
T {pulls pg down while n_su is high} 570 360 0 0 0.15 0.15 {}
T {CTAT core} -220 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MC1 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 580 0 0 {name=l36 lab=cx}
C {devices/lab_pin.sym} 20 550 0 1 {name=l37 lab=cy}
C {devices/lab_pin.sym} 20 610 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 20 580 0 1 {name=l39 lab=vss}
T {wide, so Vgs falls with temperature} 50 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 580 0 0 {name=RC W=0.35 L=65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 550 0 1 {name=l40 lab=cx}
C {devices/lab_pin.sym} 260 610 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 240 580 0 0 {name=l42 lab=vss}
T {Vgs/R near 10 uA} 310 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 580 0 0 {name=MC2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 580 0 0 {name=l43 lab=cy}
C {devices/lab_pin.sym} 540 550 0 1 {name=l44 lab=pc}
C {devices/lab_pin.sym} 540 610 0 1 {name=l45 lab=cx}
C {devices/lab_pin.sym} 540 580 0 1 {name=l46 lab=vss}
T {closes the loop} 570 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 580 0 0 {name=MP3 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 580 0 0 {name=l47 lab=pc}
C {devices/lab_pin.sym} 800 550 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 800 610 0 1 {name=l49 lab=pc}
C {devices/lab_pin.sym} 800 580 0 1 {name=l50 lab=vdd}
T {lvt diode leaves MC2 its headroom at 1.71 V} 830 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 580 0 0 {name=MP4 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l51 lab=pc}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l53 lab=cy}
C {devices/lab_pin.sym} 1060 580 0 1 {name=l54 lab=vdd}
T {mirror into MC1} 1090 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 580 0 0 {name=CC W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l55 lab=cy}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l56 lab=vss}
T {loop compensation} 1350 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 580 0 0 {name=MEN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l57 lab=en}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l59 lab=pc}
C {devices/lab_pin.sym} 1580 580 0 1 {name=l60 lab=vdd}
T {en low holds pc at vdd} 1610 620 0 0 0.15 0.15 {}
T {CTAT start-up} -220 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MS4 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 840 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 20 810 0 1 {name=l62 lab=en}
C {devices/lab_pin.sym} 20 870 0 1 {name=l63 lab=n_suc}
C {devices/lab_pin.sym} 20 840 0 1 {name=l64 lab=vdd}
T {pull-up from en, near 2 uA} 50 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 840 0 0 {name=MS5 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 840 0 0 {name=l65 lab=cx}
C {devices/lab_pin.sym} 280 810 0 1 {name=l66 lab=n_suc}
C {devices/lab_pin.sym} 280 870 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 280 840 0 1 {name=l68 lab=vss}
T {copy of MC1} 310 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=MS6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 840 0 0 {name=l69 lab=n_suc}
C {devices/lab_pin.sym} 540 810 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 540 870 0 1 {name=l71 lab=cy}
C {devices/lab_pin.sym} 540 840 0 1 {name=l72 lab=vss}
T {lifts cy while n_suc is high} 570 880 0 0 0.15 0.15 {}
T {Mixed outputs} -220 1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MO1 L=1 W=3.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l73 lab=pg}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l75 lab=i_cp}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l76 lab=vdd}
T {PTAT share of i_cp} 50 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1100 0 0 {name=MO2 L=1 W=4.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l77 lab=pc}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 280 1130 0 1 {name=l79 lab=i_cp}
C {devices/lab_pin.sym} 280 1100 0 1 {name=l80 lab=vdd}
T {CTAT share of i_cp} 310 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=MO3 L=1 W=3.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l81 lab=pg}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l83 lab=nr}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l84 lab=vdd}
T {PTAT share of the tail} 570 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1100 0 0 {name=MO4 L=1 W=4.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l85 lab=pc}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 800 1130 0 1 {name=l87 lab=nr}
C {devices/lab_pin.sym} 800 1100 0 1 {name=l88 lab=vdd}
T {CTAT share of the tail} 830 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1100 0 0 {name=MR L=1 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l89 lab=nr}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l90 lab=nr}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l91 lab=n_rr}
C {devices/lab_pin.sym} 1060 1100 0 1 {name=l92 lab=vss}
T {one finger of the ring tail} 1090 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1100 0 0 {name=RR W=0.35 L=16.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l93 lab=n_rr}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l95 lab=vss}
T {25 times the tail resistor} 1350 1140 0 0 0.15 0.15 {}
T {Tail gate filter and start-up bypass} -220 1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1360 0 0 {name=RF1 W=0.35 L=1110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l96 lab=nr}
C {devices/lab_pin.sym} 0 1390 0 1 {name=l97 lab=n_rf1}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l98 lab=vss}
T {RF 3.3 MOhm in three parts} 50 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 1360 0 0 {name=RF2 W=0.35 L=1110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1330 0 1 {name=l99 lab=n_rf1}
C {devices/lab_pin.sym} 260 1390 0 1 {name=l100 lab=n_rf2}
C {devices/lab_pin.sym} 240 1360 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 1360 0 0 {name=RF3 W=0.35 L=1110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l102 lab=n_rf2}
C {devices/lab_pin.sym} 520 1390 0 1 {name=l103 lab=i_osc}
C {devices/lab_pin.sym} 500 1360 0 0 {name=l104 lab=vss}
T {CF, 1.2 pF, is in the ring on its own vss; corner near 30 kHz with the tail gate} 760 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1360 0 0 {name=MB1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1360 0 0 {name=l107 lab=en}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l108 lab=nr}
C {devices/lab_pin.sym} 1060 1390 0 1 {name=l109 lab=n_byp}
C {devices/lab_pin.sym} 1060 1360 0 1 {name=l110 lab=vss}
T {bypass, lvt to stay on at ss and -40 C} 1090 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1360 0 0 {name=MB2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 1360 0 0 {name=l111 lab=n_tb}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l112 lab=n_byp}
C {devices/lab_pin.sym} 1320 1390 0 1 {name=l113 lab=i_osc}
C {devices/lab_pin.sym} 1320 1360 0 1 {name=l114 lab=vss}
T {closed from en rising until the timer runs out; narrow, because its turn-off charge lands on i_osc} 1350 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1560 1360 0 0 {name=RT W=0.35 L=575 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1330 0 1 {name=l115 lab=en}
C {devices/lab_pin.sym} 1560 1390 0 1 {name=l116 lab=n_tm}
C {devices/lab_pin.sym} 1540 1360 0 0 {name=l117 lab=vss}
T {timer RC near 2.5 us, trips after 1.5 us} 1610 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1360 0 0 {name=CT W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l118 lab=n_tm}
C {devices/lab_pin.sym} 1820 1390 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1360 0 0 {name=MT1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 1360 0 0 {name=l120 lab=n_tm}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2100 1390 0 1 {name=l122 lab=n_tb}
C {devices/lab_pin.sym} 2100 1360 0 1 {name=l123 lab=vdd}
T {timer inverter} 2130 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1360 0 0 {name=MT2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1360 0 0 {name=l124 lab=n_tm}
C {devices/lab_pin.sym} 2360 1330 0 1 {name=l125 lab=n_tb}
C {devices/lab_pin.sym} 2360 1390 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2360 1360 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1360 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1360 0 0 {name=l151 lab=en}
C {devices/lab_pin.sym} 2620 1330 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 2620 1390 0 1 {name=l153 lab=n_off}
C {devices/lab_pin.sym} 2620 1360 0 1 {name=l154 lab=vdd}
T {en inverter} 2650 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 1360 0 0 {name=MI2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 1360 0 0 {name=l155 lab=en}
C {devices/lab_pin.sym} 2880 1330 0 1 {name=l156 lab=n_off}
C {devices/lab_pin.sym} 2880 1390 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 2880 1360 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1360 0 0 {name=MT3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 1360 0 0 {name=l159 lab=n_off}
C {devices/lab_pin.sym} 3140 1330 0 1 {name=l160 lab=n_tm}
C {devices/lab_pin.sym} 3140 1390 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 3140 1360 0 1 {name=l162 lab=vss}
T {Empties CT while en is low, so a short power-down still gets the whole bypass. RT alone takes several us. L = 0.5 um keeps its leakage through RT small at ff, 125 C.} 3170 1400 0 0 0.15 0.15 {}
T {vmid follower} -220 1530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1620 0 0 {name=MP5 L=1 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l128 lab=pg}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l130 lab=n_a}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l131 lab=vdd}
T {2 uA into the vmid stack} 50 1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1620 0 0 {name=MN3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 1620 0 0 {name=l132 lab=n_a}
C {devices/lab_pin.sym} 280 1590 0 1 {name=l133 lab=n_a}
C {devices/lab_pin.sym} 280 1650 0 1 {name=l134 lab=n_m}
C {devices/lab_pin.sym} 280 1620 0 1 {name=l135 lab=vss}
T {replica of MN4} 310 1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1620 0 0 {name=MP6 L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 1620 0 0 {name=l136 lab=n_b}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l137 lab=n_m}
C {devices/lab_pin.sym} 540 1650 0 1 {name=l138 lab=n_b}
C {devices/lab_pin.sym} 540 1620 0 1 {name=l139 lab=n_m}
T {replica of MP7, own well} 570 1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 780 1620 0 0 {name=RM W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1590 0 1 {name=l140 lab=n_b}
C {devices/lab_pin.sym} 780 1650 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 760 1620 0 0 {name=l142 lab=vss}
T {RM sets vmid near 0.85 V} 830 1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1620 0 0 {name=MN4 L=0.5 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1620 0 0 {name=l143 lab=n_a}
C {devices/lab_pin.sym} 1060 1590 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 1060 1650 0 1 {name=l145 lab=vmid}
C {devices/lab_pin.sym} 1060 1620 0 1 {name=l146 lab=vss}
T {sources the preset, twelve times MN3} 1090 1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1620 0 0 {name=MP7 L=0.5 W=72 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 1620 0 0 {name=l147 lab=n_b}
C {devices/lab_pin.sym} 1320 1590 0 1 {name=l148 lab=vmid}
C {devices/lab_pin.sym} 1320 1650 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1320 1620 0 1 {name=l150 lab=vmid}
T {sinks the preset, twelve times MP6, own well} 1350 1660 0 0 0.15 0.15 {}
