v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: static master-slave divide-by-2, four phases} 0 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 -330 0 0 {name=p4 lab=clkb}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=rst}
C {devices/opin.sym} -300 -270 0 0 {name=p6 lab=p0}
C {devices/opin.sym} -300 -240 0 0 {name=p7 lab=p90}
C {devices/opin.sym} -300 -210 0 0 {name=p8 lab=p180}
C {devices/opin.sym} -300 -180 0 0 {name=p9 lab=p270}
T {clocked inverters drive both nodes of each latch at once, so a phase and its complement switch together} 0 1220 0 0 0.25 0.25 {}
T {rst freezes the master with p90 high, and the running slave then holds p0 low} 0 1260 0 0 0.25 0.25 {}
T {On release MR4 and MR1 let go before the master opens. A master that opened while a reset device still held one node would write p90 and p270 alike, and the two latches then copy that equal pair back and forth without dividing.} 0 1300 0 0 0.25 0.25 {}
T {master, p90 follows p0 while clk is low} -20 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MM1 L=0.15 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l1 lab=rstd}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=mtop}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=vdd}
T {on rstd, so the pull-up opens only after MR4 has let go of p90} 110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=MM2 L=0.15 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l6 lab=mup}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=mtop}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 lab=vdd}
T {open while clk is low, 24 um for a fast rise} 110 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MM3 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l9 lab=clkb}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l10 lab=mdn}
C {devices/lab_pin.sym} 20 10 0 1 {name=l11 lab=mfoot}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l12 lab=vss}
T {open while clk is low} 110 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MM4 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 lab=rstdb}
C {devices/lab_pin.sym} 20 70 0 1 {name=l14 lab=mfoot}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
T {on rstdb, so the pull-down opens only after MR1 has let go of p270} 110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MM5 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 220 0 0 {name=l17 lab=p180}
C {devices/lab_pin.sym} 20 250 0 1 {name=l18 lab=p90}
C {devices/lab_pin.sym} 20 190 0 1 {name=l19 lab=mup}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=vdd}
T {data pull-up, both nodes driven} 110 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MM6 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 340 0 0 {name=l21 lab=p0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l22 lab=p270}
C {devices/lab_pin.sym} 20 310 0 1 {name=l23 lab=mup}
C {devices/lab_pin.sym} 20 340 0 1 {name=l24 lab=vdd}
T {data pull-up, both nodes driven} 110 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MM7 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 460 0 0 {name=l25 lab=p180}
C {devices/lab_pin.sym} 20 430 0 1 {name=l26 lab=p90}
C {devices/lab_pin.sym} 20 490 0 1 {name=l27 lab=mdn}
C {devices/lab_pin.sym} 20 460 0 1 {name=l28 lab=vss}
T {data pull-down, 1.5 um to win against the keeper at ss} 110 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MM8 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 580 0 0 {name=l29 lab=p0}
C {devices/lab_pin.sym} 20 550 0 1 {name=l30 lab=p270}
C {devices/lab_pin.sym} 20 610 0 1 {name=l31 lab=mdn}
C {devices/lab_pin.sym} 20 580 0 1 {name=l32 lab=vss}
T {data pull-down, 1.5 um to win against the keeper at ss} 110 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MM9 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l33 lab=p270}
C {devices/lab_pin.sym} 20 730 0 1 {name=l34 lab=p90}
C {devices/lab_pin.sym} 20 670 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 700 0 1 {name=l36 lab=vdd}
T {weak keeper, static hold} 110 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MM10 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 820 0 0 {name=l37 lab=p270}
C {devices/lab_pin.sym} 20 790 0 1 {name=l38 lab=p90}
C {devices/lab_pin.sym} 20 850 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 820 0 1 {name=l40 lab=vss}
T {weak keeper, static hold} 110 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=MM11 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 940 0 0 {name=l41 lab=p90}
C {devices/lab_pin.sym} 20 970 0 1 {name=l42 lab=p270}
C {devices/lab_pin.sym} 20 910 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 940 0 1 {name=l44 lab=vdd}
T {weak keeper, static hold} 110 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=MM12 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l45 lab=p90}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l46 lab=p270}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l48 lab=vss}
T {weak keeper, static hold} 110 1050 0 0 0.2 0.2 {}
T {slave, p0 follows p270 while clk is high} 400 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -260 0 0 {name=MS1 L=0.15 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l49 lab=clkb}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l50 lab=sup}
C {devices/lab_pin.sym} 440 -290 0 1 {name=l51 lab=stop}
C {devices/lab_pin.sym} 440 -260 0 1 {name=l52 lab=vdd}
T {open while clk is high, same as MM2} 530 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -140 0 0 {name=MS2 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -140 0 0 {name=l53 lab=clk}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l54 lab=sdn}
C {devices/lab_pin.sym} 440 -110 0 1 {name=l55 lab=sfoot}
C {devices/lab_pin.sym} 440 -140 0 1 {name=l56 lab=vss}
T {open while clk is high, same as MM3} 530 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -20 0 0 {name=MS3 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l57 lab=p90}
C {devices/lab_pin.sym} 440 10 0 1 {name=l58 lab=p0}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l59 lab=sup}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l60 lab=vdd}
T {data pull-up, both nodes driven} 530 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MS4 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 100 0 0 {name=l61 lab=p270}
C {devices/lab_pin.sym} 440 130 0 1 {name=l62 lab=p180}
C {devices/lab_pin.sym} 440 70 0 1 {name=l63 lab=sup}
C {devices/lab_pin.sym} 440 100 0 1 {name=l64 lab=vdd}
T {data pull-up, both nodes driven} 530 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MS5 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 220 0 0 {name=l65 lab=p90}
C {devices/lab_pin.sym} 440 190 0 1 {name=l66 lab=p0}
C {devices/lab_pin.sym} 440 250 0 1 {name=l67 lab=sdn}
C {devices/lab_pin.sym} 440 220 0 1 {name=l68 lab=vss}
T {data pull-down, 1.5 um to win against the keeper at ss} 530 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 340 0 0 {name=MS6 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 340 0 0 {name=l69 lab=p270}
C {devices/lab_pin.sym} 440 310 0 1 {name=l70 lab=p180}
C {devices/lab_pin.sym} 440 370 0 1 {name=l71 lab=sdn}
C {devices/lab_pin.sym} 440 340 0 1 {name=l72 lab=vss}
T {data pull-down, 1.5 um to win against the keeper at ss} 530 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 460 0 0 {name=MS7 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 460 0 0 {name=l73 lab=p180}
C {devices/lab_pin.sym} 440 490 0 1 {name=l74 lab=p0}
C {devices/lab_pin.sym} 440 430 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 440 460 0 1 {name=l76 lab=vdd}
T {weak keeper, static hold} 530 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 580 0 0 {name=MS8 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 580 0 0 {name=l77 lab=p180}
C {devices/lab_pin.sym} 440 550 0 1 {name=l78 lab=p0}
C {devices/lab_pin.sym} 440 610 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 440 580 0 1 {name=l80 lab=vss}
T {weak keeper, static hold} 530 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 700 0 0 {name=MS9 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 700 0 0 {name=l81 lab=p0}
C {devices/lab_pin.sym} 440 730 0 1 {name=l82 lab=p180}
C {devices/lab_pin.sym} 440 670 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 440 700 0 1 {name=l84 lab=vdd}
T {weak keeper, static hold} 530 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 820 0 0 {name=MS10 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 820 0 0 {name=l85 lab=p0}
C {devices/lab_pin.sym} 440 790 0 1 {name=l86 lab=p180}
C {devices/lab_pin.sym} 440 850 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 440 820 0 1 {name=l88 lab=vss}
T {weak keeper, static hold} 530 810 0 0 0.2 0.2 {}
T {reset} 820 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -260 0 0 {name=MR1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -260 0 0 {name=l89 lab=rstd}
C {devices/lab_pin.sym} 860 -290 0 1 {name=l90 lab=p270}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 860 -260 0 1 {name=l92 lab=vss}
T {sets the frozen master to p90 high} 950 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -140 0 0 {name=MR2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l93 lab=rst}
C {devices/lab_pin.sym} 860 -110 0 1 {name=l94 lab=rstb}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 860 -140 0 1 {name=l96 lab=vdd}
T {reset inverter} 950 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -20 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l97 lab=rst}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l98 lab=rstb}
C {devices/lab_pin.sym} 860 10 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 860 -20 0 1 {name=l100 lab=vss}
T {reset inverter} 950 -30 0 0 0.2 0.2 {}
T {slave stack matches the master's reset stack, so clk and clkb load alike} 400 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 960 0 0 {name=MS11 L=0.15 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 960 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 440 990 0 1 {name=l102 lab=stop}
C {devices/lab_pin.sym} 440 930 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 440 960 0 1 {name=l104 lab=vdd}
T {always on, as MM1} 530 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1080 0 0 {name=MS12 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 440 1050 0 1 {name=l106 lab=sfoot}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 440 1080 0 1 {name=l108 lab=vss}
T {always on, as MM4} 530 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 100 0 0 {name=MR4 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 100 0 0 {name=l109 lab=rstb}
C {devices/lab_pin.sym} 860 130 0 1 {name=l110 lab=p90}
C {devices/lab_pin.sym} 860 70 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 860 100 0 1 {name=l112 lab=vdd}
T {Drives p90 high in reset. The keeper alone lost p90 to charge sharing with the frozen master's stack at ss.} 950 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MR5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l113 lab=rstb}
C {devices/lab_pin.sym} 860 250 0 1 {name=l114 lab=rstd}
C {devices/lab_pin.sym} 860 190 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 860 220 0 1 {name=l116 lab=vdd}
T {second reset inverter, drives the 24 um MM1} 950 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 340 0 0 {name=MR6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 340 0 0 {name=l117 lab=rstb}
C {devices/lab_pin.sym} 860 310 0 1 {name=l118 lab=rstd}
C {devices/lab_pin.sym} 860 370 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 860 340 0 1 {name=l120 lab=vss}
T {second reset inverter, drives the 24 um MM1} 950 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 460 0 0 {name=MR7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 460 0 0 {name=l121 lab=rstd}
C {devices/lab_pin.sym} 860 490 0 1 {name=l122 lab=rstdb}
C {devices/lab_pin.sym} 860 430 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 860 460 0 1 {name=l124 lab=vdd}
T {third reset inverter, drives MM4} 950 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 580 0 0 {name=MR8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 580 0 0 {name=l125 lab=rstd}
C {devices/lab_pin.sym} 860 550 0 1 {name=l126 lab=rstdb}
C {devices/lab_pin.sym} 860 610 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 860 580 0 1 {name=l128 lab=vss}
T {third reset inverter, drives MM4} 950 570 0 0 0.2 0.2 {}
