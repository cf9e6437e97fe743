v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: C2MOS master-slave divide-by-2, four phases} 0 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 -330 0 0 {name=p4 lab=clkb}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=rst}
C {devices/opin.sym} -300 -270 0 0 {name=p6 lab=p0}
C {devices/opin.sym} -300 -240 0 0 {name=p7 lab=p90}
C {devices/opin.sym} -300 -210 0 0 {name=p8 lab=p180}
C {devices/opin.sym} -300 -180 0 0 {name=p9 lab=p270}
T {master, p90 and p270 follow p180 and p0 inverted while clk is low} -20 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MM1 L=0.15 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l1 lab=rstd}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=mtop}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=vdd}
T {freeze pull-up on rstd, wide so the three-pfet stack still rises fast at ss} 110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MM2 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l5 lab=rstdb}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l6 lab=mfoot}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 lab=vss}
T {freeze pull-down on rstdb, wide beside the data nfets} 110 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=MM3 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l9 lab=p180}
C {devices/lab_pin.sym} 20 10 0 1 {name=l10 lab=ma1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l11 lab=mtop}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l12 lab=vdd}
T {data pfet, wide for the rise at ss and for matching} 110 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MM4 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 lab=clk}
C {devices/lab_pin.sym} 20 130 0 1 {name=l14 lab=p90}
C {devices/lab_pin.sym} 20 70 0 1 {name=l15 lab=ma1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=vdd}
T {clock pfet beside the output, with MM5 the clock load the duty trim drives} 110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MM5 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 220 0 0 {name=l17 lab=clkb}
C {devices/lab_pin.sym} 20 190 0 1 {name=l18 lab=p90}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=ma2}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {clock nfet beside the output, with MM4 the clock load the duty trim drives} 110 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MM6 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 340 0 0 {name=l21 lab=p180}
C {devices/lab_pin.sym} 20 310 0 1 {name=l22 lab=ma2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l23 lab=mfoot}
C {devices/lab_pin.sym} 20 340 0 1 {name=l24 lab=vss}
T {data nfet, beats the keeper at ss, wide for matching} 110 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=MM7 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 460 0 0 {name=l25 lab=p0}
C {devices/lab_pin.sym} 20 490 0 1 {name=l26 lab=mb1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 lab=mtop}
C {devices/lab_pin.sym} 20 460 0 1 {name=l28 lab=vdd}
T {as MM3} 110 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=MM8 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 580 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 20 610 0 1 {name=l30 lab=p270}
C {devices/lab_pin.sym} 20 550 0 1 {name=l31 lab=mb1}
C {devices/lab_pin.sym} 20 580 0 1 {name=l32 lab=vdd}
T {as MM4} 110 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MM9 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l33 lab=clkb}
C {devices/lab_pin.sym} 20 670 0 1 {name=l34 lab=p270}
C {devices/lab_pin.sym} 20 730 0 1 {name=l35 lab=mb2}
C {devices/lab_pin.sym} 20 700 0 1 {name=l36 lab=vss}
T {as MM5} 110 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MM10 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 820 0 0 {name=l37 lab=p0}
C {devices/lab_pin.sym} 20 790 0 1 {name=l38 lab=mb2}
C {devices/lab_pin.sym} 20 850 0 1 {name=l39 lab=mfoot}
C {devices/lab_pin.sym} 20 820 0 1 {name=l40 lab=vss}
T {as MM6} 110 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=MM11 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 940 0 0 {name=l41 lab=p270}
C {devices/lab_pin.sym} 20 970 0 1 {name=l42 lab=p90}
C {devices/lab_pin.sym} 20 910 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 940 0 1 {name=l44 lab=vdd}
T {weak keeper, static hold} 110 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=MM12 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l45 lab=p270}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l46 lab=p90}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l48 lab=vss}
T {weak keeper, static hold} 110 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1180 0 0 {name=MM13 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l49 lab=p90}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l50 lab=p270}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l52 lab=vdd}
T {weak keeper, static hold} 110 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MM14 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l53 lab=p90}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l54 lab=p270}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l56 lab=vss}
T {weak keeper, static hold} 110 1290 0 0 0.2 0.2 {}
T {slave, p0 and p180 follow p90 and p270 inverted while clk is high} 400 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -260 0 0 {name=MS1 L=0.15 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l58 lab=stop}
C {devices/lab_pin.sym} 440 -290 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 440 -260 0 1 {name=l60 lab=vdd}
T {always on, as MM1} 530 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -140 0 0 {name=MS2 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -140 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l62 lab=sfoot}
C {devices/lab_pin.sym} 440 -110 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 440 -140 0 1 {name=l64 lab=vss}
T {always on, as MM2} 530 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -20 0 0 {name=MS3 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l65 lab=p90}
C {devices/lab_pin.sym} 440 10 0 1 {name=l66 lab=sa1}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l67 lab=stop}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l68 lab=vdd}
T {as MM3} 530 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MS4 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 100 0 0 {name=l69 lab=clkb}
C {devices/lab_pin.sym} 440 130 0 1 {name=l70 lab=p0}
C {devices/lab_pin.sym} 440 70 0 1 {name=l71 lab=sa1}
C {devices/lab_pin.sym} 440 100 0 1 {name=l72 lab=vdd}
T {as MM4} 530 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MS5 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 220 0 0 {name=l73 lab=clk}
C {devices/lab_pin.sym} 440 190 0 1 {name=l74 lab=p0}
C {devices/lab_pin.sym} 440 250 0 1 {name=l75 lab=sa2}
C {devices/lab_pin.sym} 440 220 0 1 {name=l76 lab=vss}
T {as MM5} 530 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 340 0 0 {name=MS6 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 340 0 0 {name=l77 lab=p90}
C {devices/lab_pin.sym} 440 310 0 1 {name=l78 lab=sa2}
C {devices/lab_pin.sym} 440 370 0 1 {name=l79 lab=sfoot}
C {devices/lab_pin.sym} 440 340 0 1 {name=l80 lab=vss}
T {as MM6} 530 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 460 0 0 {name=MS7 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 460 0 0 {name=l81 lab=p270}
C {devices/lab_pin.sym} 440 490 0 1 {name=l82 lab=sb1}
C {devices/lab_pin.sym} 440 430 0 1 {name=l83 lab=stop}
C {devices/lab_pin.sym} 440 460 0 1 {name=l84 lab=vdd}
T {as MM3} 530 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 580 0 0 {name=MS8 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 580 0 0 {name=l85 lab=clkb}
C {devices/lab_pin.sym} 440 610 0 1 {name=l86 lab=p180}
C {devices/lab_pin.sym} 440 550 0 1 {name=l87 lab=sb1}
C {devices/lab_pin.sym} 440 580 0 1 {name=l88 lab=vdd}
T {as MM4} 530 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 700 0 0 {name=MS9 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 700 0 0 {name=l89 lab=clk}
C {devices/lab_pin.sym} 440 670 0 1 {name=l90 lab=p180}
C {devices/lab_pin.sym} 440 730 0 1 {name=l91 lab=sb2}
C {devices/lab_pin.sym} 440 700 0 1 {name=l92 lab=vss}
T {as MM5} 530 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 820 0 0 {name=MS10 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 820 0 0 {name=l93 lab=p270}
C {devices/lab_pin.sym} 440 790 0 1 {name=l94 lab=sb2}
C {devices/lab_pin.sym} 440 850 0 1 {name=l95 lab=sfoot}
C {devices/lab_pin.sym} 440 820 0 1 {name=l96 lab=vss}
T {as MM6} 530 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 940 0 0 {name=MS11 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 940 0 0 {name=l97 lab=p180}
C {devices/lab_pin.sym} 440 970 0 1 {name=l98 lab=p0}
C {devices/lab_pin.sym} 440 910 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 440 940 0 1 {name=l100 lab=vdd}
T {weak keeper, static hold} 530 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1060 0 0 {name=MS12 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 1060 0 0 {name=l101 lab=p180}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l102 lab=p0}
C {devices/lab_pin.sym} 440 1090 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 440 1060 0 1 {name=l104 lab=vss}
T {weak keeper, static hold} 530 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1180 0 0 {name=MS13 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 1180 0 0 {name=l105 lab=p0}
C {devices/lab_pin.sym} 440 1210 0 1 {name=l106 lab=p180}
C {devices/lab_pin.sym} 440 1150 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 440 1180 0 1 {name=l108 lab=vdd}
T {weak keeper, static hold} 530 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MS14 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l109 lab=p0}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l110 lab=p180}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l112 lab=vss}
T {weak keeper, static hold} 530 1290 0 0 0.2 0.2 {}
T {reset, asserted at once, released by a flop on clk rising} 820 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -260 0 0 {name=MR1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -260 0 0 {name=l113 lab=rst}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l114 lab=rstb}
C {devices/lab_pin.sym} 860 -290 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 860 -260 0 1 {name=l116 lab=vdd}
T {reset inverter} 950 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -140 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l117 lab=rst}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l118 lab=rstb}
C {devices/lab_pin.sym} 860 -110 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 860 -140 0 1 {name=l120 lab=vss}
T {reset inverter} 950 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -20 0 0 {name=MR3 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l121 lab=rstb}
C {devices/lab_pin.sym} 860 10 0 1 {name=l122 lab=p90}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 860 -20 0 1 {name=l124 lab=vdd}
T {holds p90 high in reset against charge sharing} 950 -30 0 0 0.2 0.2 {}
T {release sampled while clk is low} 820 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 180 0 0 {name=MR4 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 180 0 0 {name=l125 lab=rstb}
C {devices/lab_pin.sym} 860 210 0 1 {name=l126 lab=ra1}
C {devices/lab_pin.sym} 860 150 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 860 180 0 1 {name=l128 lab=vdd}
T {small, the flop only drives inverters} 950 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MR5 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 300 0 0 {name=l129 lab=clk}
C {devices/lab_pin.sym} 860 330 0 1 {name=l130 lab=ra}
C {devices/lab_pin.sym} 860 270 0 1 {name=l131 lab=ra1}
C {devices/lab_pin.sym} 860 300 0 1 {name=l132 lab=vdd}
T {small, the flop only drives inverters} 950 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 420 0 0 {name=MR6 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l133 lab=clkb}
C {devices/lab_pin.sym} 860 390 0 1 {name=l134 lab=ra}
C {devices/lab_pin.sym} 860 450 0 1 {name=l135 lab=ra2}
C {devices/lab_pin.sym} 860 420 0 1 {name=l136 lab=vss}
T {small, the flop only drives inverters} 950 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 540 0 0 {name=MR7 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 540 0 0 {name=l137 lab=rstb}
C {devices/lab_pin.sym} 860 510 0 1 {name=l138 lab=ra2}
C {devices/lab_pin.sym} 860 570 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 860 540 0 1 {name=l140 lab=vss}
T {small, the flop only drives inverters} 950 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 660 0 0 {name=MR8 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 660 0 0 {name=l141 lab=rstb}
C {devices/lab_pin.sym} 860 690 0 1 {name=l142 lab=ra}
C {devices/lab_pin.sym} 860 630 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 860 660 0 1 {name=l144 lab=vdd}
T {sets ra as soon as rst rises} 950 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=MR9 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 780 0 0 {name=l145 lab=ra}
C {devices/lab_pin.sym} 860 810 0 1 {name=l146 lab=rab}
C {devices/lab_pin.sym} 860 750 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 860 780 0 1 {name=l148 lab=vdd}
T {inverter} 950 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 900 0 0 {name=MR10 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 900 0 0 {name=l149 lab=ra}
C {devices/lab_pin.sym} 860 870 0 1 {name=l150 lab=rab}
C {devices/lab_pin.sym} 860 930 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 860 900 0 1 {name=l152 lab=vss}
T {inverter} 950 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1020 0 0 {name=MR11 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1020 0 0 {name=l153 lab=rab}
C {devices/lab_pin.sym} 860 1050 0 1 {name=l154 lab=ra}
C {devices/lab_pin.sym} 860 990 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 860 1020 0 1 {name=l156 lab=vdd}
T {weak keeper, resolves a late release} 950 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1140 0 0 {name=MR12 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1140 0 0 {name=l157 lab=rab}
C {devices/lab_pin.sym} 860 1110 0 1 {name=l158 lab=ra}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 860 1140 0 1 {name=l160 lab=vss}
T {weak keeper, resolves a late release} 950 1130 0 0 0.2 0.2 {}
T {passed on while clk is high} 820 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1340 0 0 {name=MR13 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1340 0 0 {name=l161 lab=rab}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l162 lab=rb1}
C {devices/lab_pin.sym} 860 1310 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 860 1340 0 1 {name=l164 lab=vdd}
T {as MR4} 950 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1460 0 0 {name=MR14 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1460 0 0 {name=l165 lab=clkb}
C {devices/lab_pin.sym} 860 1490 0 1 {name=l166 lab=rsync}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l167 lab=rb1}
C {devices/lab_pin.sym} 860 1460 0 1 {name=l168 lab=vdd}
T {as MR5, on clkb} 950 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1580 0 0 {name=MR15 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1580 0 0 {name=l169 lab=clk}
C {devices/lab_pin.sym} 860 1550 0 1 {name=l170 lab=rsync}
C {devices/lab_pin.sym} 860 1610 0 1 {name=l171 lab=rb2}
C {devices/lab_pin.sym} 860 1580 0 1 {name=l172 lab=vss}
T {as MR6, on clk} 950 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1700 0 0 {name=MR16 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l173 lab=rab}
C {devices/lab_pin.sym} 860 1670 0 1 {name=l174 lab=rb2}
C {devices/lab_pin.sym} 860 1730 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 860 1700 0 1 {name=l176 lab=vss}
T {as MR7} 950 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1820 0 0 {name=MR17 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l177 lab=rstb}
C {devices/lab_pin.sym} 860 1850 0 1 {name=l178 lab=rsync}
C {devices/lab_pin.sym} 860 1790 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 860 1820 0 1 {name=l180 lab=vdd}
T {sets rsync as soon as rst rises} 950 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1940 0 0 {name=MR18 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1940 0 0 {name=l181 lab=rsync}
C {devices/lab_pin.sym} 860 1970 0 1 {name=l182 lab=rstdb}
C {devices/lab_pin.sym} 860 1910 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 860 1940 0 1 {name=l184 lab=vdd}
T {drives MM2} 950 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2060 0 0 {name=MR19 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2060 0 0 {name=l185 lab=rsync}
C {devices/lab_pin.sym} 860 2030 0 1 {name=l186 lab=rstdb}
C {devices/lab_pin.sym} 860 2090 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 860 2060 0 1 {name=l188 lab=vss}
T {drives MM2} 950 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2180 0 0 {name=MR20 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2180 0 0 {name=l189 lab=rstdb}
C {devices/lab_pin.sym} 860 2210 0 1 {name=l190 lab=rsync}
C {devices/lab_pin.sym} 860 2150 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 860 2180 0 1 {name=l192 lab=vdd}
T {weak keeper, static hold} 950 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2300 0 0 {name=MR21 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2300 0 0 {name=l193 lab=rstdb}
C {devices/lab_pin.sym} 860 2270 0 1 {name=l194 lab=rsync}
C {devices/lab_pin.sym} 860 2330 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 860 2300 0 1 {name=l196 lab=vss}
T {weak keeper, static hold} 950 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2420 0 0 {name=MR22 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2420 0 0 {name=l197 lab=rstdb}
C {devices/lab_pin.sym} 860 2450 0 1 {name=l198 lab=rstd}
C {devices/lab_pin.sym} 860 2390 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 860 2420 0 1 {name=l200 lab=vdd}
T {drives MM1 within half a clock period} 950 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2540 0 0 {name=MR23 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2540 0 0 {name=l201 lab=rstdb}
C {devices/lab_pin.sym} 860 2510 0 1 {name=l202 lab=rstd}
C {devices/lab_pin.sym} 860 2570 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 860 2540 0 1 {name=l204 lab=vss}
T {drives MM1 within half a clock period} 950 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2660 0 0 {name=MR24 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2660 0 0 {name=l205 lab=rstd}
C {devices/lab_pin.sym} 860 2630 0 1 {name=l206 lab=p270}
C {devices/lab_pin.sym} 860 2690 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 860 2660 0 1 {name=l208 lab=vss}
T {holds p270 low in reset} 950 2650 0 0 0.2 0.2 {}
T {every phase carries the drains of one reset pfet and one reset nfet} 820 2760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2860 0 0 {name=MD1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2860 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 860 2890 0 1 {name=l210 lab=p0}
C {devices/lab_pin.sym} 860 2830 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 860 2860 0 1 {name=l212 lab=vdd}
T {as MR3} 950 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2980 0 0 {name=MD2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2980 0 0 {name=l213 lab=rstd}
C {devices/lab_pin.sym} 860 2950 0 1 {name=l214 lab=p0}
C {devices/lab_pin.sym} 860 3010 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 860 2980 0 1 {name=l216 lab=vss}
T {holds p0 low in reset, as MR24} 950 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3100 0 0 {name=MD3 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3100 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 860 3070 0 1 {name=l218 lab=p90}
C {devices/lab_pin.sym} 860 3130 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 860 3100 0 1 {name=l220 lab=vss}
T {as MR24} 950 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3220 0 0 {name=MD4 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3220 0 0 {name=l221 lab=rstb}
C {devices/lab_pin.sym} 860 3250 0 1 {name=l222 lab=p180}
C {devices/lab_pin.sym} 860 3190 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 860 3220 0 1 {name=l224 lab=vdd}
T {holds p180 high in reset, as MR3} 950 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3340 0 0 {name=MD5 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3340 0 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 860 3310 0 1 {name=l226 lab=p180}
C {devices/lab_pin.sym} 860 3370 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 860 3340 0 1 {name=l228 lab=vss}
T {as MR24} 950 3330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3460 0 0 {name=MD6 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3460 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 860 3490 0 1 {name=l230 lab=p270}
C {devices/lab_pin.sym} 860 3430 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 860 3460 0 1 {name=l232 lab=vdd}
T {as MR3} 950 3450 0 0 0.2 0.2 {}
T {Each clocked inverter has its own clock devices beside its output, so no node that floats while a latch is opaque is tied to a held phase.} 0 3500 0 0 0.25 0.25 {}
T {In reset MM1 and MM2 freeze the master, MR3 and MR24 hold p90 high and p270 low, and the slave writes p0 low and p180 high, which MD2 and MD4 hold so that the operating point has a single solution.} 0 3540 0 0 0.25 0.25 {}
T {The release passes a flop on clk rising (MR4 to MR17), so MM1, MM2 and MR24 let go early in a clk-high phase and the master opens on a whole clk falling edge.} 0 3580 0 0 0.25 0.25 {}
