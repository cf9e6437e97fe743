v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div8: TSPC ripple divide-by-8 with reset} 0 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -300 -330 0 0 {name=p4 lab=rst}
C {devices/opin.sym} -300 -300 0 0 {name=p5 lab=q1}
C {devices/opin.sym} -300 -270 0 0 {name=p6 lab=q2}
C {devices/opin.sym} -300 -240 0 0 {name=p7 lab=fb}
T {each stage toggles on its clock's rising edge, so (fb, q2, q1) counts down, from 0 in reset to 7 on the first sel edge} 0 1100 0 0 0.25 0.25 {}
T {stage 1, sel/2} -20 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l1 lab=q1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=u1}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=vdd}
T {toggle input, D = Q} 110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l5 lab=sel}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l6 lab=a1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=u1}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 lab=vdd}
T {clocked pull-up} 110 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l9 lab=q1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l10 lab=a1}
C {devices/lab_pin.sym} 20 10 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l12 lab=vss}
T {toggle input} 110 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 lab=sel}
C {devices/lab_pin.sym} 20 130 0 1 {name=l14 lab=b1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=vdd}
T {precharge} 110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 220 0 0 {name=l17 lab=a1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l18 lab=b1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=e1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {evaluate} 110 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 340 0 0 {name=l21 lab=sel}
C {devices/lab_pin.sym} 20 310 0 1 {name=l22 lab=e1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 340 0 1 {name=l24 lab=vss}
T {evaluate} 110 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=M17 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 460 0 0 {name=l25 lab=rst}
C {devices/lab_pin.sym} 20 490 0 1 {name=l26 lab=h1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 460 0 1 {name=l28 lab=vdd}
T {reset blocks the pull-up} 110 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=M18 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 580 0 0 {name=l29 lab=b1}
C {devices/lab_pin.sym} 20 610 0 1 {name=l30 lab=q1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l31 lab=h1}
C {devices/lab_pin.sym} 20 580 0 1 {name=l32 lab=vdd}
T {output pull-up} 110 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l33 lab=sel}
C {devices/lab_pin.sym} 20 670 0 1 {name=l34 lab=q1}
C {devices/lab_pin.sym} 20 730 0 1 {name=l35 lab=f1}
C {devices/lab_pin.sym} 20 700 0 1 {name=l36 lab=vss}
T {output pull-down} 110 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=M110 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 820 0 0 {name=l37 lab=b1}
C {devices/lab_pin.sym} 20 790 0 1 {name=l38 lab=f1}
C {devices/lab_pin.sym} 20 850 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 820 0 1 {name=l40 lab=vss}
T {output pull-down} 110 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=M111 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 940 0 0 {name=l41 lab=rst}
C {devices/lab_pin.sym} 20 910 0 1 {name=l42 lab=q1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 940 0 1 {name=l44 lab=vss}
T {reset, output low} 110 930 0 0 0.2 0.2 {}
T {stage 2, sel/4} 400 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -260 0 0 {name=M21 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l45 lab=q2}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l46 lab=u2}
C {devices/lab_pin.sym} 440 -290 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 440 -260 0 1 {name=l48 lab=vdd}
T {toggle input, D = Q} 530 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -140 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -140 0 0 {name=l49 lab=q1}
C {devices/lab_pin.sym} 440 -110 0 1 {name=l50 lab=a2}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l51 lab=u2}
C {devices/lab_pin.sym} 440 -140 0 1 {name=l52 lab=vdd}
T {clocked pull-up} 530 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -20 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l53 lab=q2}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l54 lab=a2}
C {devices/lab_pin.sym} 440 10 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l56 lab=vss}
T {toggle input} 530 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 100 0 0 {name=l57 lab=q1}
C {devices/lab_pin.sym} 440 130 0 1 {name=l58 lab=b2}
C {devices/lab_pin.sym} 440 70 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 440 100 0 1 {name=l60 lab=vdd}
T {precharge} 530 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=M25 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 220 0 0 {name=l61 lab=a2}
C {devices/lab_pin.sym} 440 190 0 1 {name=l62 lab=b2}
C {devices/lab_pin.sym} 440 250 0 1 {name=l63 lab=e2}
C {devices/lab_pin.sym} 440 220 0 1 {name=l64 lab=vss}
T {evaluate} 530 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 340 0 0 {name=M26 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 340 0 0 {name=l65 lab=q1}
C {devices/lab_pin.sym} 440 310 0 1 {name=l66 lab=e2}
C {devices/lab_pin.sym} 440 370 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 440 340 0 1 {name=l68 lab=vss}
T {evaluate} 530 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 460 0 0 {name=M27 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 460 0 0 {name=l69 lab=rst}
C {devices/lab_pin.sym} 440 490 0 1 {name=l70 lab=h2}
C {devices/lab_pin.sym} 440 430 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 440 460 0 1 {name=l72 lab=vdd}
T {reset blocks the pull-up} 530 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 580 0 0 {name=M28 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 580 0 0 {name=l73 lab=b2}
C {devices/lab_pin.sym} 440 610 0 1 {name=l74 lab=q2}
C {devices/lab_pin.sym} 440 550 0 1 {name=l75 lab=h2}
C {devices/lab_pin.sym} 440 580 0 1 {name=l76 lab=vdd}
T {output pull-up} 530 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 700 0 0 {name=M29 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 700 0 0 {name=l77 lab=q1}
C {devices/lab_pin.sym} 440 670 0 1 {name=l78 lab=q2}
C {devices/lab_pin.sym} 440 730 0 1 {name=l79 lab=f2}
C {devices/lab_pin.sym} 440 700 0 1 {name=l80 lab=vss}
T {output pull-down} 530 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 820 0 0 {name=M210 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 820 0 0 {name=l81 lab=b2}
C {devices/lab_pin.sym} 440 790 0 1 {name=l82 lab=f2}
C {devices/lab_pin.sym} 440 850 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 440 820 0 1 {name=l84 lab=vss}
T {output pull-down} 530 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 940 0 0 {name=M211 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 940 0 0 {name=l85 lab=rst}
C {devices/lab_pin.sym} 440 910 0 1 {name=l86 lab=q2}
C {devices/lab_pin.sym} 440 970 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 440 940 0 1 {name=l88 lab=vss}
T {reset, output low} 530 930 0 0 0.2 0.2 {}
T {stage 3, sel/8} 820 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -260 0 0 {name=M31 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -260 0 0 {name=l89 lab=fb}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l90 lab=u3}
C {devices/lab_pin.sym} 860 -290 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 860 -260 0 1 {name=l92 lab=vdd}
T {toggle input, D = Q} 950 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -140 0 0 {name=M32 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l93 lab=q2}
C {devices/lab_pin.sym} 860 -110 0 1 {name=l94 lab=a3}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l95 lab=u3}
C {devices/lab_pin.sym} 860 -140 0 1 {name=l96 lab=vdd}
T {clocked pull-up} 950 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -20 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l97 lab=fb}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l98 lab=a3}
C {devices/lab_pin.sym} 860 10 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 860 -20 0 1 {name=l100 lab=vss}
T {toggle input} 950 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 100 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 100 0 0 {name=l101 lab=q2}
C {devices/lab_pin.sym} 860 130 0 1 {name=l102 lab=b3}
C {devices/lab_pin.sym} 860 70 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 860 100 0 1 {name=l104 lab=vdd}
T {precharge} 950 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=M35 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l105 lab=a3}
C {devices/lab_pin.sym} 860 190 0 1 {name=l106 lab=b3}
C {devices/lab_pin.sym} 860 250 0 1 {name=l107 lab=e3}
C {devices/lab_pin.sym} 860 220 0 1 {name=l108 lab=vss}
T {evaluate} 950 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 340 0 0 {name=M36 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 340 0 0 {name=l109 lab=q2}
C {devices/lab_pin.sym} 860 310 0 1 {name=l110 lab=e3}
C {devices/lab_pin.sym} 860 370 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 860 340 0 1 {name=l112 lab=vss}
T {evaluate} 950 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 460 0 0 {name=M37 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 460 0 0 {name=l113 lab=rst}
C {devices/lab_pin.sym} 860 490 0 1 {name=l114 lab=h3}
C {devices/lab_pin.sym} 860 430 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 860 460 0 1 {name=l116 lab=vdd}
T {reset blocks the pull-up} 950 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 580 0 0 {name=M38 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 580 0 0 {name=l117 lab=b3}
C {devices/lab_pin.sym} 860 610 0 1 {name=l118 lab=fb}
C {devices/lab_pin.sym} 860 550 0 1 {name=l119 lab=h3}
C {devices/lab_pin.sym} 860 580 0 1 {name=l120 lab=vdd}
T {output pull-up} 950 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 700 0 0 {name=M39 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 700 0 0 {name=l121 lab=q2}
C {devices/lab_pin.sym} 860 670 0 1 {name=l122 lab=fb}
C {devices/lab_pin.sym} 860 730 0 1 {name=l123 lab=f3}
C {devices/lab_pin.sym} 860 700 0 1 {name=l124 lab=vss}
T {output pull-down} 950 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 820 0 0 {name=M310 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 820 0 0 {name=l125 lab=b3}
C {devices/lab_pin.sym} 860 790 0 1 {name=l126 lab=f3}
C {devices/lab_pin.sym} 860 850 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 860 820 0 1 {name=l128 lab=vss}
T {output pull-down} 950 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 940 0 0 {name=M311 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 940 0 0 {name=l129 lab=rst}
C {devices/lab_pin.sym} 860 910 0 1 {name=l130 lab=fb}
C {devices/lab_pin.sym} 860 970 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 860 940 0 1 {name=l132 lab=vss}
T {reset, output low} 950 930 0 0 0.2 0.2 {}
