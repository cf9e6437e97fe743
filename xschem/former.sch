v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {former: control-impulse former, one forward rotation per request} 0 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -300 -330 0 0 {name=p4 lab=q1}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=q2}
C {devices/ipin.sym} -300 -270 0 0 {name=p6 lab=fb}
C {devices/ipin.sym} -300 -240 0 0 {name=p7 lab=k0}
C {devices/ipin.sym} -300 -210 0 0 {name=p8 lab=k1}
C {devices/ipin.sym} -300 -180 0 0 {name=p9 lab=k2}
C {devices/ipin.sym} -300 -150 0 0 {name=p10 lab=k3}
C {devices/ipin.sym} -300 -120 0 0 {name=p11 lab=rst}
C {devices/ipin.sym} -300 -90 0 0 {name=p12 lab=p0}
C {devices/ipin.sym} -300 -60 0 0 {name=p13 lab=p90}
C {devices/ipin.sym} -300 -30 0 0 {name=p14 lab=p180}
C {devices/ipin.sym} -300 0 0 0 {name=p15 lab=p270}
C {devices/opin.sym} -300 30 0 0 {name=p16 lab=s0}
C {devices/opin.sym} -300 60 0 0 {name=p17 lab=s1}
C {devices/opin.sym} -300 90 0 0 {name=p18 lab=s2}
C {devices/opin.sym} -300 120 0 0 {name=p19 lab=s3}
T {line m+1 is set while its token, both phases and en are high, then clears line m (make-before-break)} 0 1700 0 0 0.25 0.25 {}
T {a token holds the line's state from the moment its phase last rose, so a freshly set line cannot hand over in the same selector cycle} 0 1740 0 0 0.25 0.25 {}
T {dec is low when the next selector cycle must rotate: k3 + k2 fb + (k2 + fb)(k1 q2 + (k1 + q2) k0 q1), and en follows its complement while sel is low} 0 1780 0 0 0.25 0.25 {}
T {reset relies on the divide-by-2 reset state (p0 low, p90 and p180 high, p270 low)} 0 1820 0 0 0.25 0.25 {}
T {select line 0} -20 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MO01 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l1 lab=x0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=s0}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=vdd}
T {drives the pass gate and its inverter} 110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MO02 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l5 lab=x0}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l6 lab=s0}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 lab=vss}
T {output inverter} 110 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=MK01 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l9 lab=s0}
C {devices/lab_pin.sym} 20 10 0 1 {name=l10 lab=x0}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l12 lab=vdd}
T {weak keeper, loses to set and clear} 110 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MK02 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 lab=s0}
C {devices/lab_pin.sym} 20 70 0 1 {name=l14 lab=x0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
T {weak keeper, loses to set and clear} 110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MH0 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 220 0 0 {name=l17 lab=x1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l18 lab=x0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=vdd}
T {clears line 0 once line 1 is set} 110 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MS01 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 340 0 0 {name=l21 lab=a3}
C {devices/lab_pin.sym} 20 310 0 1 {name=l22 lab=x0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l23 lab=u0}
C {devices/lab_pin.sym} 20 340 0 1 {name=l24 lab=vss}
T {token of line 3, isolates x when low} 110 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MS02 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 460 0 0 {name=l25 lab=p0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l26 lab=u0}
C {devices/lab_pin.sym} 20 490 0 1 {name=l27 lab=w0}
C {devices/lab_pin.sym} 20 460 0 1 {name=l28 lab=vss}
T {window: both phases high} 110 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MS03 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 580 0 0 {name=l29 lab=p270}
C {devices/lab_pin.sym} 20 550 0 1 {name=l30 lab=w0}
C {devices/lab_pin.sym} 20 610 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 20 580 0 1 {name=l32 lab=vss}
T {window: both phases high} 110 570 0 0 0.2 0.2 {}
T {select line 1} 400 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -260 0 0 {name=MO11 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l33 lab=x1}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l34 lab=s1}
C {devices/lab_pin.sym} 440 -290 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 440 -260 0 1 {name=l36 lab=vdd}
T {drives the pass gate and its inverter} 530 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -140 0 0 {name=MO12 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -140 0 0 {name=l37 lab=x1}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l38 lab=s1}
C {devices/lab_pin.sym} 440 -110 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 440 -140 0 1 {name=l40 lab=vss}
T {output inverter} 530 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -20 0 0 {name=MK11 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l41 lab=s1}
C {devices/lab_pin.sym} 440 10 0 1 {name=l42 lab=x1}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l44 lab=vdd}
T {weak keeper, loses to set and clear} 530 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MK12 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 100 0 0 {name=l45 lab=s1}
C {devices/lab_pin.sym} 440 70 0 1 {name=l46 lab=x1}
C {devices/lab_pin.sym} 440 130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 440 100 0 1 {name=l48 lab=vss}
T {weak keeper, loses to set and clear} 530 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=MH1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 220 0 0 {name=l49 lab=x2}
C {devices/lab_pin.sym} 440 250 0 1 {name=l50 lab=x1}
C {devices/lab_pin.sym} 440 190 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 440 220 0 1 {name=l52 lab=vdd}
T {clears line 1 once line 2 is set} 530 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 340 0 0 {name=MS11 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 340 0 0 {name=l53 lab=a0}
C {devices/lab_pin.sym} 440 310 0 1 {name=l54 lab=x1}
C {devices/lab_pin.sym} 440 370 0 1 {name=l55 lab=u1}
C {devices/lab_pin.sym} 440 340 0 1 {name=l56 lab=vss}
T {token of line 0, isolates x when low} 530 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 460 0 0 {name=MS12 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 460 0 0 {name=l57 lab=p90}
C {devices/lab_pin.sym} 440 430 0 1 {name=l58 lab=u1}
C {devices/lab_pin.sym} 440 490 0 1 {name=l59 lab=w1}
C {devices/lab_pin.sym} 440 460 0 1 {name=l60 lab=vss}
T {window: both phases high} 530 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 580 0 0 {name=MS13 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 580 0 0 {name=l61 lab=p0}
C {devices/lab_pin.sym} 440 550 0 1 {name=l62 lab=w1}
C {devices/lab_pin.sym} 440 610 0 1 {name=l63 lab=tail}
C {devices/lab_pin.sym} 440 580 0 1 {name=l64 lab=vss}
T {window: both phases high} 530 570 0 0 0.2 0.2 {}
T {select line 2} 820 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -260 0 0 {name=MO21 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -260 0 0 {name=l65 lab=x2}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l66 lab=s2}
C {devices/lab_pin.sym} 860 -290 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 860 -260 0 1 {name=l68 lab=vdd}
T {drives the pass gate and its inverter} 950 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -140 0 0 {name=MO22 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l69 lab=x2}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l70 lab=s2}
C {devices/lab_pin.sym} 860 -110 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 860 -140 0 1 {name=l72 lab=vss}
T {output inverter} 950 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -20 0 0 {name=MK21 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l73 lab=s2}
C {devices/lab_pin.sym} 860 10 0 1 {name=l74 lab=x2}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 860 -20 0 1 {name=l76 lab=vdd}
T {weak keeper, loses to set and clear} 950 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MK22 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 100 0 0 {name=l77 lab=s2}
C {devices/lab_pin.sym} 860 70 0 1 {name=l78 lab=x2}
C {devices/lab_pin.sym} 860 130 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 860 100 0 1 {name=l80 lab=vss}
T {weak keeper, loses to set and clear} 950 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MH2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l81 lab=x3}
C {devices/lab_pin.sym} 860 250 0 1 {name=l82 lab=x2}
C {devices/lab_pin.sym} 860 190 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 860 220 0 1 {name=l84 lab=vdd}
T {clears line 2 once line 3 is set} 950 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 340 0 0 {name=MS21 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 340 0 0 {name=l85 lab=a1}
C {devices/lab_pin.sym} 860 310 0 1 {name=l86 lab=x2}
C {devices/lab_pin.sym} 860 370 0 1 {name=l87 lab=u2}
C {devices/lab_pin.sym} 860 340 0 1 {name=l88 lab=vss}
T {token of line 1, isolates x when low} 950 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 460 0 0 {name=MS22 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 460 0 0 {name=l89 lab=p180}
C {devices/lab_pin.sym} 860 430 0 1 {name=l90 lab=u2}
C {devices/lab_pin.sym} 860 490 0 1 {name=l91 lab=w2}
C {devices/lab_pin.sym} 860 460 0 1 {name=l92 lab=vss}
T {window: both phases high} 950 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 580 0 0 {name=MS23 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 580 0 0 {name=l93 lab=p90}
C {devices/lab_pin.sym} 860 550 0 1 {name=l94 lab=w2}
C {devices/lab_pin.sym} 860 610 0 1 {name=l95 lab=tail}
C {devices/lab_pin.sym} 860 580 0 1 {name=l96 lab=vss}
T {window: both phases high} 950 570 0 0 0.2 0.2 {}
T {select line 3} 1240 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -260 0 0 {name=MO31 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -260 0 0 {name=l97 lab=x3}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l98 lab=s3}
C {devices/lab_pin.sym} 1280 -290 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1280 -260 0 1 {name=l100 lab=vdd}
T {drives the pass gate and its inverter} 1370 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -140 0 0 {name=MO32 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -140 0 0 {name=l101 lab=x3}
C {devices/lab_pin.sym} 1280 -170 0 1 {name=l102 lab=s3}
C {devices/lab_pin.sym} 1280 -110 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1280 -140 0 1 {name=l104 lab=vss}
T {output inverter} 1370 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -20 0 0 {name=MK31 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -20 0 0 {name=l105 lab=s3}
C {devices/lab_pin.sym} 1280 10 0 1 {name=l106 lab=x3}
C {devices/lab_pin.sym} 1280 -50 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l108 lab=vdd}
T {weak keeper, loses to set and clear} 1370 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 100 0 0 {name=MK32 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l109 lab=s3}
C {devices/lab_pin.sym} 1280 70 0 1 {name=l110 lab=x3}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l112 lab=vss}
T {weak keeper, loses to set and clear} 1370 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MH3 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l113 lab=x0}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l114 lab=x3}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l116 lab=vdd}
T {clears line 3 once line 0 is set} 1370 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 340 0 0 {name=MS31 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 340 0 0 {name=l117 lab=a2}
C {devices/lab_pin.sym} 1280 310 0 1 {name=l118 lab=x3}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l119 lab=u3}
C {devices/lab_pin.sym} 1280 340 0 1 {name=l120 lab=vss}
T {token of line 2, isolates x when low} 1370 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 460 0 0 {name=MS32 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 460 0 0 {name=l121 lab=p270}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l122 lab=u3}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l123 lab=w3}
C {devices/lab_pin.sym} 1280 460 0 1 {name=l124 lab=vss}
T {window: both phases high} 1370 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 580 0 0 {name=MS33 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 580 0 0 {name=l125 lab=p180}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l126 lab=w3}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l127 lab=tail}
C {devices/lab_pin.sym} 1280 580 0 1 {name=l128 lab=vss}
T {window: both phases high} 1370 570 0 0 0.2 0.2 {}
T {tokens: s captured as its phase rises} 1660 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -260 0 0 {name=MA01 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -260 0 0 {name=l129 lab=p90}
C {devices/lab_pin.sym} 1700 -290 0 1 {name=l130 lab=t0}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l131 lab=s0}
C {devices/lab_pin.sym} 1700 -260 0 1 {name=l132 lab=vss}
T {master, open while p90 is high} 1790 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -140 0 0 {name=MA02 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -140 0 0 {name=l133 lab=p270}
C {devices/lab_pin.sym} 1700 -110 0 1 {name=l134 lab=t0}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l135 lab=s0}
C {devices/lab_pin.sym} 1700 -140 0 1 {name=l136 lab=vdd}
T {master} 1790 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -20 0 0 {name=MA03 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -20 0 0 {name=l137 lab=p180}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l138 lab=a0}
C {devices/lab_pin.sym} 1700 10 0 1 {name=l139 lab=t0}
C {devices/lab_pin.sym} 1700 -20 0 1 {name=l140 lab=vss}
T {slave, open while p0 is low} 1790 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 100 0 0 {name=MA04 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l141 lab=p0}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l142 lab=a0}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l143 lab=t0}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l144 lab=vdd}
T {slave} 1790 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MA11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l145 lab=p180}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l146 lab=t1}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l147 lab=s1}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l148 lab=vss}
T {master, open while p180 is high} 1790 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 340 0 0 {name=MA12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 340 0 0 {name=l149 lab=p0}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l150 lab=t1}
C {devices/lab_pin.sym} 1700 310 0 1 {name=l151 lab=s1}
C {devices/lab_pin.sym} 1700 340 0 1 {name=l152 lab=vdd}
T {master} 1790 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 460 0 0 {name=MA13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 460 0 0 {name=l153 lab=p270}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l154 lab=a1}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l155 lab=t1}
C {devices/lab_pin.sym} 1700 460 0 1 {name=l156 lab=vss}
T {slave, open while p90 is low} 1790 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 580 0 0 {name=MA14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 580 0 0 {name=l157 lab=p90}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l158 lab=a1}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l159 lab=t1}
C {devices/lab_pin.sym} 1700 580 0 1 {name=l160 lab=vdd}
T {slave} 1790 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 700 0 0 {name=MA21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 700 0 0 {name=l161 lab=p270}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l162 lab=t2}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l163 lab=s2}
C {devices/lab_pin.sym} 1700 700 0 1 {name=l164 lab=vss}
T {master, open while p270 is high} 1790 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 820 0 0 {name=MA22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 820 0 0 {name=l165 lab=p90}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l166 lab=t2}
C {devices/lab_pin.sym} 1700 790 0 1 {name=l167 lab=s2}
C {devices/lab_pin.sym} 1700 820 0 1 {name=l168 lab=vdd}
T {master} 1790 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 940 0 0 {name=MA23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 940 0 0 {name=l169 lab=p0}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l170 lab=a2}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l171 lab=t2}
C {devices/lab_pin.sym} 1700 940 0 1 {name=l172 lab=vss}
T {slave, open while p180 is low} 1790 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1060 0 0 {name=MA24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1060 0 0 {name=l173 lab=p180}
C {devices/lab_pin.sym} 1700 1090 0 1 {name=l174 lab=a2}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l175 lab=t2}
C {devices/lab_pin.sym} 1700 1060 0 1 {name=l176 lab=vdd}
T {slave} 1790 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1180 0 0 {name=MA31 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1180 0 0 {name=l177 lab=p0}
C {devices/lab_pin.sym} 1700 1150 0 1 {name=l178 lab=t3}
C {devices/lab_pin.sym} 1700 1210 0 1 {name=l179 lab=s3}
C {devices/lab_pin.sym} 1700 1180 0 1 {name=l180 lab=vss}
T {master, open while p0 is high} 1790 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1300 0 0 {name=MA32 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l181 lab=p180}
C {devices/lab_pin.sym} 1700 1330 0 1 {name=l182 lab=t3}
C {devices/lab_pin.sym} 1700 1270 0 1 {name=l183 lab=s3}
C {devices/lab_pin.sym} 1700 1300 0 1 {name=l184 lab=vdd}
T {master} 1790 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1420 0 0 {name=MA33 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1420 0 0 {name=l185 lab=p90}
C {devices/lab_pin.sym} 1700 1390 0 1 {name=l186 lab=a3}
C {devices/lab_pin.sym} 1700 1450 0 1 {name=l187 lab=t3}
C {devices/lab_pin.sym} 1700 1420 0 1 {name=l188 lab=vss}
T {slave, open while p270 is low} 1790 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1540 0 0 {name=MA34 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1540 0 0 {name=l189 lab=p270}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l190 lab=a3}
C {devices/lab_pin.sym} 1700 1510 0 1 {name=l191 lab=t3}
C {devices/lab_pin.sym} 1700 1540 0 1 {name=l192 lab=vdd}
T {slave} 1790 1530 0 0 0.2 0.2 {}
T {request: count below k} 2080 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -260 0 0 {name=MD1 L=0.3 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -260 0 0 {name=l193 lab=sel}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l194 lab=dec}
C {devices/lab_pin.sym} 2120 -290 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 2120 -260 0 1 {name=l196 lab=vdd}
T {clocked load, loses to 4 series nfets} 2210 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -140 0 0 {name=MD2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -140 0 0 {name=l197 lab=k3}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l198 lab=dec}
C {devices/lab_pin.sym} 2120 -110 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2120 -140 0 1 {name=l200 lab=vss}
T {k = 8} 2210 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -20 0 0 {name=MD3 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -20 0 0 {name=l201 lab=fb}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l202 lab=dec}
C {devices/lab_pin.sym} 2120 10 0 1 {name=l203 lab=c1}
C {devices/lab_pin.sym} 2120 -20 0 1 {name=l204 lab=vss}
T {k2 and fb} 2210 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MD4 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l205 lab=k2}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l206 lab=c1}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l208 lab=vss}
T {k2 and fb} 2210 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MD5 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l209 lab=q2}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l210 lab=dec}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l211 lab=c3}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l212 lab=vss}
T {k1 and q2} 2210 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 340 0 0 {name=MD6 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 340 0 0 {name=l213 lab=k1}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l214 lab=c3}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l215 lab=c2}
C {devices/lab_pin.sym} 2120 340 0 1 {name=l216 lab=vss}
T {k1 and q2} 2210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 460 0 0 {name=MD7 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 460 0 0 {name=l217 lab=q1}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l218 lab=dec}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l219 lab=c5}
C {devices/lab_pin.sym} 2120 460 0 1 {name=l220 lab=vss}
T {k0 and q1} 2210 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 580 0 0 {name=MD8 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 580 0 0 {name=l221 lab=k0}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l222 lab=c5}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l223 lab=c4}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l224 lab=vss}
T {k0 and q1} 2210 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MD9 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l225 lab=k1}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l226 lab=c4}
C {devices/lab_pin.sym} 2120 730 0 1 {name=l227 lab=c2}
C {devices/lab_pin.sym} 2120 700 0 1 {name=l228 lab=vss}
T {k1 or q2} 2210 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 820 0 0 {name=MD10 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 820 0 0 {name=l229 lab=q2}
C {devices/lab_pin.sym} 2120 790 0 1 {name=l230 lab=c4}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l231 lab=c2}
C {devices/lab_pin.sym} 2120 820 0 1 {name=l232 lab=vss}
T {k1 or q2} 2210 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 940 0 0 {name=MD11 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 940 0 0 {name=l233 lab=k2}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l234 lab=c2}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 2120 940 0 1 {name=l236 lab=vss}
T {k2 or fb} 2210 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1060 0 0 {name=MD12 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1060 0 0 {name=l237 lab=fb}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l238 lab=c2}
C {devices/lab_pin.sym} 2120 1090 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2120 1060 0 1 {name=l240 lab=vss}
T {k2 or fb} 2210 1050 0 0 0.2 0.2 {}
T {request latch and set-stack foot} 2500 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -260 0 0 {name=MR1 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -260 0 0 {name=l241 lab=dec}
C {devices/lab_pin.sym} 2540 -230 0 1 {name=l242 lab=e1}
C {devices/lab_pin.sym} 2540 -290 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 2540 -260 0 1 {name=l244 lab=vdd}
T {request latch, open while sel is low} 2630 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -140 0 0 {name=MR2 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -140 0 0 {name=l245 lab=sel}
C {devices/lab_pin.sym} 2540 -110 0 1 {name=l246 lab=en}
C {devices/lab_pin.sym} 2540 -170 0 1 {name=l247 lab=e1}
C {devices/lab_pin.sym} 2540 -140 0 1 {name=l248 lab=vdd}
T {cuts the pull-up while sel is high} 2630 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -20 0 0 {name=MR3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -20 0 0 {name=l249 lab=dec}
C {devices/lab_pin.sym} 2540 -50 0 1 {name=l250 lab=en}
C {devices/lab_pin.sym} 2540 10 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 2540 -20 0 1 {name=l252 lab=vss}
T {request latch, off if dec dips} 2630 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 100 0 0 {name=MR4 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 100 0 0 {name=l253 lab=en}
C {devices/lab_pin.sym} 2540 70 0 1 {name=l254 lab=tail}
C {devices/lab_pin.sym} 2540 130 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 2540 100 0 1 {name=l256 lab=vss}
T {shared foot of the four set stacks} 2630 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 220 0 0 {name=MR5 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 220 0 0 {name=l257 lab=en}
C {devices/lab_pin.sym} 2540 250 0 1 {name=l258 lab=tail}
C {devices/lab_pin.sym} 2540 190 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 2540 220 0 1 {name=l260 lab=vdd}
T {holds the foot high, no charge sharing} 2630 210 0 0 0.2 0.2 {}
T {reset} 2920 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -260 0 0 {name=MZ1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -260 0 0 {name=l261 lab=rst}
C {devices/lab_pin.sym} 2960 -290 0 1 {name=l262 lab=x0}
C {devices/lab_pin.sym} 2960 -230 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 2960 -260 0 1 {name=l264 lab=vss}
T {selects p0, beats MH0} 3050 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -140 0 0 {name=MZ2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -140 0 0 {name=l265 lab=rst}
C {devices/lab_pin.sym} 2960 -170 0 1 {name=l266 lab=s1}
C {devices/lab_pin.sym} 2960 -110 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 2960 -140 0 1 {name=l268 lab=vss}
T {beats MO11} 3050 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -20 0 0 {name=MZ3 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -20 0 0 {name=l269 lab=rst}
C {devices/lab_pin.sym} 2960 -50 0 1 {name=l270 lab=s2}
C {devices/lab_pin.sym} 2960 10 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 2960 -20 0 1 {name=l272 lab=vss}
T {beats MO21} 3050 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 100 0 0 {name=MZ4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 100 0 0 {name=l273 lab=rst}
C {devices/lab_pin.sym} 2960 70 0 1 {name=l274 lab=a1}
C {devices/lab_pin.sym} 2960 130 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 2960 100 0 1 {name=l276 lab=vss}
T {token 1, its window is open in reset} 3050 90 0 0 0.2 0.2 {}
