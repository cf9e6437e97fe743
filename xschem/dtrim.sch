v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtrim: switched-load duty trim and clock splitter} 0 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -530 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -500 0 0 {name=p3 lab=osc}
C {devices/ipin.sym} -400 -470 0 0 {name=p4 lab=t0}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=t1}
C {devices/ipin.sym} -400 -410 0 0 {name=p6 lab=t2}
C {devices/ipin.sym} -400 -380 0 0 {name=p7 lab=t3}
C {devices/ipin.sym} -400 -350 0 0 {name=p8 lab=t4}
C {devices/ipin.sym} -400 -320 0 0 {name=p9 lab=t5}
C {devices/opin.sym} -400 -290 0 0 {name=p10 lab=clk}
C {devices/opin.sym} -400 -260 0 0 {name=p11 lab=clkb}
T {trim stage: weak pull-up, its rise slowed by the loads} -220 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=MP1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l1 lab=osc}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l2 lab=trim}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l4 lab=vdd}
T {weak pull-up sets the step} -130 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 20 0 0 {name=MN1 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 20 0 0 {name=l5 lab=osc}
C {devices/lab_pin.sym} -180 -10 0 1 {name=l6 lab=trim}
C {devices/lab_pin.sym} -180 50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 20 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=ML0 L=0.21 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l9 lab=trim}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l10 lab=t0}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l11 lab=t0}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l12 lab=vdd}
T {pfet gate load, on while t0 high, binary W} 170 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 230 -100 0 0 {name=ML1 L=0.21 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 210 -100 0 0 {name=l13 lab=trim}
C {devices/lab_pin.sym} 250 -70 0 1 {name=l14 lab=t1}
C {devices/lab_pin.sym} 250 -130 0 1 {name=l15 lab=t1}
C {devices/lab_pin.sym} 250 -100 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 -100 0 0 {name=ML2 L=0.21 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l17 lab=trim}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l18 lab=t2}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l19 lab=t2}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 490 -100 0 0 {name=ML3 L=0.21 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -100 0 0 {name=l21 lab=trim}
C {devices/lab_pin.sym} 510 -70 0 1 {name=l22 lab=t3}
C {devices/lab_pin.sym} 510 -130 0 1 {name=l23 lab=t3}
C {devices/lab_pin.sym} 510 -100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 -100 0 0 {name=ML4 L=0.32 W=3.85 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l25 lab=split}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l26 lab=t4}
C {devices/lab_pin.sym} 640 -130 0 1 {name=l27 lab=t4}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 -100 0 0 {name=ML5 L=0.32 W=7.55 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 730 -100 0 0 {name=l29 lab=split}
C {devices/lab_pin.sym} 770 -70 0 1 {name=l30 lab=t5}
C {devices/lab_pin.sym} 770 -130 0 1 {name=l31 lab=t5}
C {devices/lab_pin.sym} 770 -100 0 1 {name=l32 lab=vdd}
T {t4 and t5 load split, which rises on the same edge, so that no node carries the whole range} 560 -160 0 0 0.15 0.15 {}
T {offset stage} -220 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 250 0 0 {name=MP2 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 250 0 0 {name=l33 lab=trim}
C {devices/lab_pin.sym} -180 280 0 1 {name=l34 lab=skew}
C {devices/lab_pin.sym} -180 220 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -180 250 0 1 {name=l36 lab=vdd}
T {low threshold, strong n} -130 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 370 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 370 0 0 {name=l37 lab=trim}
C {devices/lab_pin.sym} -180 340 0 1 {name=l38 lab=skew}
C {devices/lab_pin.sym} -180 400 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -180 370 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=MP3 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 250 0 0 {name=l41 lab=lag2}
C {devices/lab_pin.sym} 120 280 0 1 {name=l42 lab=split}
C {devices/lab_pin.sym} 120 220 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 120 250 0 1 {name=l44 lab=vdd}
T {split stage, weak pull-up sets the t4 and t5 step} 170 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 370 0 0 {name=MN3 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 370 0 0 {name=l45 lab=lag2}
C {devices/lab_pin.sym} 120 340 0 1 {name=l46 lab=split}
C {devices/lab_pin.sym} 120 400 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 120 370 0 1 {name=l48 lab=vss}
T {splitter: pass gate matches one inverter} -220 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 600 0 0 {name=MNT L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 600 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -180 570 0 1 {name=l50 lab=pass}
C {devices/lab_pin.sym} -180 630 0 1 {name=l51 lab=split}
C {devices/lab_pin.sym} -180 600 0 1 {name=l52 lab=vss}
T {always-on pass gate} -130 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPT L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 630 0 1 {name=l54 lab=pass}
C {devices/lab_pin.sym} 20 570 0 1 {name=l55 lab=split}
C {devices/lab_pin.sym} 20 600 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP4 L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l57 lab=pass}
C {devices/lab_pin.sym} 220 630 0 1 {name=l58 lab=clk}
C {devices/lab_pin.sym} 220 570 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 1 {name=l60 lab=vdd}
T {clk driver, 29 um of div2 gate} 270 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MN4 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 720 0 0 {name=l61 lab=pass}
C {devices/lab_pin.sym} 220 690 0 1 {name=l62 lab=clk}
C {devices/lab_pin.sym} 220 750 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 220 720 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MP5 L=0.15 W=2.12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l65 lab=split}
C {devices/lab_pin.sym} 520 630 0 1 {name=l66 lab=inner}
C {devices/lab_pin.sym} 520 570 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 520 600 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 720 0 0 {name=MN5 L=0.15 W=0.89 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 720 0 0 {name=l69 lab=split}
C {devices/lab_pin.sym} 520 690 0 1 {name=l70 lab=inner}
C {devices/lab_pin.sym} 520 750 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 520 720 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP6 L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l73 lab=inner}
C {devices/lab_pin.sym} 820 630 0 1 {name=l74 lab=clkb}
C {devices/lab_pin.sym} 820 570 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 820 600 0 1 {name=l76 lab=vdd}
T {clkb driver, same load as clk} 870 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MN6 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 720 0 0 {name=l77 lab=inner}
C {devices/lab_pin.sym} 820 690 0 1 {name=l78 lab=clkb}
C {devices/lab_pin.sym} 820 750 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 820 720 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MPX1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 900 0 0 {name=l81 lab=clk}
C {devices/lab_pin.sym} 220 930 0 1 {name=l82 lab=clkb}
C {devices/lab_pin.sym} 220 870 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 220 900 0 1 {name=l84 lab=vdd}
T {weak cross pair aligns crossing} 270 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1020 0 0 {name=MNX1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1020 0 0 {name=l85 lab=clk}
C {devices/lab_pin.sym} 220 990 0 1 {name=l86 lab=clkb}
C {devices/lab_pin.sym} 220 1050 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 220 1020 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=MPX2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 900 0 0 {name=l89 lab=clkb}
C {devices/lab_pin.sym} 520 930 0 1 {name=l90 lab=clk}
C {devices/lab_pin.sym} 520 870 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 520 900 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1020 0 0 {name=MNX2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1020 0 0 {name=l93 lab=clkb}
C {devices/lab_pin.sym} 520 990 0 1 {name=l94 lab=clk}
C {devices/lab_pin.sym} 520 1050 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 520 1020 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 250 0 0 {name=l97 lab=skew}
C {devices/lab_pin.sym} 420 280 0 1 {name=l98 lab=trim}
C {devices/lab_pin.sym} 420 220 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 420 250 0 1 {name=l100 lab=vdd}
T {Finishes the rise of trim once skew falls, so that trim cannot stall near 1 V at the top codes. MN1 overrides it on the next edge.} 470 240 0 0 0.15 0.15 {}
T {lag stages, code 32 offset on the other edge} 600 110 0 0 0.25 0.25 {}
T {The offset is split over two nodes because one node slow enough to carry it fails at 1.45 GHz.} 600 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 250 0 0 {name=MPD1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 250 0 0 {name=l140 lab=skew}
C {devices/lab_pin.sym} 640 280 0 1 {name=l141 lab=lag1}
C {devices/lab_pin.sym} 640 220 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 640 250 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 370 0 0 {name=MND1 L=0.33 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l144 lab=skew}
C {devices/lab_pin.sym} 640 340 0 1 {name=l145 lab=lag1}
C {devices/lab_pin.sym} 640 400 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 640 370 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 250 0 0 {name=MPD2 L=0.33 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 250 0 0 {name=l150 lab=lag1}
C {devices/lab_pin.sym} 840 280 0 1 {name=l151 lab=lag2}
C {devices/lab_pin.sym} 840 220 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 840 250 0 1 {name=l153 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 370 0 0 {name=MND2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l154 lab=lag1}
C {devices/lab_pin.sym} 840 340 0 1 {name=l155 lab=lag2}
C {devices/lab_pin.sym} 840 400 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 840 370 0 1 {name=l157 lab=vss}
T {slow fall} 690 360 0 0 0.15 0.15 {}
T {slow rise} 890 240 0 0 0.15 0.15 {}
