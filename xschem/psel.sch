v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {psel: four-phase transmission-gate selector} 0 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=p0}
C {devices/ipin.sym} -300 -330 0 0 {name=p4 lab=p90}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=p180}
C {devices/ipin.sym} -300 -270 0 0 {name=p6 lab=p270}
C {devices/ipin.sym} -300 -240 0 0 {name=p7 lab=s0}
C {devices/ipin.sym} -300 -210 0 0 {name=p8 lab=s1}
C {devices/ipin.sym} -300 -180 0 0 {name=p9 lab=s2}
C {devices/ipin.sym} -300 -150 0 0 {name=p10 lab=s3}
C {devices/opin.sym} -300 -120 0 0 {name=p11 lab=sel}
T {the pass gates carry inverted phases and the output inverter restores polarity, so sel follows the selected phase} 0 740 0 0 0.25 0.25 {}
T {input inverters} -20 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MI1 L=0.15 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l1 lab=p0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=pb0}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=vdd}
T {equal load on every phase} 110 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MI2 L=0.15 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l5 lab=p0}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l6 lab=pb0}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 lab=vss}
T {about one buffer input} 110 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=MI3 L=0.15 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l9 lab=p90}
C {devices/lab_pin.sym} 20 10 0 1 {name=l10 lab=pb1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l12 lab=vdd}
T {equal load on every phase} 110 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MI4 L=0.15 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 lab=p90}
C {devices/lab_pin.sym} 20 70 0 1 {name=l14 lab=pb1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
T {about one buffer input} 110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MI5 L=0.15 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 220 0 0 {name=l17 lab=p180}
C {devices/lab_pin.sym} 20 250 0 1 {name=l18 lab=pb2}
C {devices/lab_pin.sym} 20 190 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=vdd}
T {equal load on every phase} 110 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MI6 L=0.15 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 340 0 0 {name=l21 lab=p180}
C {devices/lab_pin.sym} 20 310 0 1 {name=l22 lab=pb2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 340 0 1 {name=l24 lab=vss}
T {about one buffer input} 110 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=MI7 L=0.15 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 460 0 0 {name=l25 lab=p270}
C {devices/lab_pin.sym} 20 490 0 1 {name=l26 lab=pb3}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 460 0 1 {name=l28 lab=vdd}
T {equal load on every phase} 110 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MI8 L=0.15 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 580 0 0 {name=l29 lab=p270}
C {devices/lab_pin.sym} 20 550 0 1 {name=l30 lab=pb3}
C {devices/lab_pin.sym} 20 610 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 580 0 1 {name=l32 lab=vss}
T {about one buffer input} 110 570 0 0 0.2 0.2 {}
T {pass gates onto mix} 400 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -260 0 0 {name=MT1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l33 lab=s0}
C {devices/lab_pin.sym} 440 -290 0 1 {name=l34 lab=mix}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l35 lab=pb0}
C {devices/lab_pin.sym} 440 -260 0 1 {name=l36 lab=vss}
T {pass gate} 530 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -140 0 0 {name=MT2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -140 0 0 {name=l37 lab=sb0}
C {devices/lab_pin.sym} 440 -110 0 1 {name=l38 lab=mix}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l39 lab=pb0}
C {devices/lab_pin.sym} 440 -140 0 1 {name=l40 lab=vdd}
T {pass gate} 530 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -20 0 0 {name=MT3 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l41 lab=s1}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l42 lab=mix}
C {devices/lab_pin.sym} 440 10 0 1 {name=l43 lab=pb1}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l44 lab=vss}
T {pass gate} 530 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MT4 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 100 0 0 {name=l45 lab=sb1}
C {devices/lab_pin.sym} 440 130 0 1 {name=l46 lab=mix}
C {devices/lab_pin.sym} 440 70 0 1 {name=l47 lab=pb1}
C {devices/lab_pin.sym} 440 100 0 1 {name=l48 lab=vdd}
T {pass gate} 530 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MT5 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 220 0 0 {name=l49 lab=s2}
C {devices/lab_pin.sym} 440 190 0 1 {name=l50 lab=mix}
C {devices/lab_pin.sym} 440 250 0 1 {name=l51 lab=pb2}
C {devices/lab_pin.sym} 440 220 0 1 {name=l52 lab=vss}
T {pass gate} 530 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 340 0 0 {name=MT6 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 340 0 0 {name=l53 lab=sb2}
C {devices/lab_pin.sym} 440 370 0 1 {name=l54 lab=mix}
C {devices/lab_pin.sym} 440 310 0 1 {name=l55 lab=pb2}
C {devices/lab_pin.sym} 440 340 0 1 {name=l56 lab=vdd}
T {pass gate} 530 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 460 0 0 {name=MT7 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 460 0 0 {name=l57 lab=s3}
C {devices/lab_pin.sym} 440 430 0 1 {name=l58 lab=mix}
C {devices/lab_pin.sym} 440 490 0 1 {name=l59 lab=pb3}
C {devices/lab_pin.sym} 440 460 0 1 {name=l60 lab=vss}
T {pass gate} 530 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 580 0 0 {name=MT8 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 580 0 0 {name=l61 lab=sb3}
C {devices/lab_pin.sym} 440 610 0 1 {name=l62 lab=mix}
C {devices/lab_pin.sym} 440 550 0 1 {name=l63 lab=pb3}
C {devices/lab_pin.sym} 440 580 0 1 {name=l64 lab=vdd}
T {pass gate} 530 570 0 0 0.2 0.2 {}
T {local select inverters} 820 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -260 0 0 {name=ML1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -260 0 0 {name=l65 lab=s0}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l66 lab=sb0}
C {devices/lab_pin.sym} 860 -290 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 860 -260 0 1 {name=l68 lab=vdd}
T {local select inverter} 950 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -140 0 0 {name=ML2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l69 lab=s0}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l70 lab=sb0}
C {devices/lab_pin.sym} 860 -110 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 860 -140 0 1 {name=l72 lab=vss}
T {local select inverter} 950 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -20 0 0 {name=ML3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l73 lab=s1}
C {devices/lab_pin.sym} 860 10 0 1 {name=l74 lab=sb1}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 860 -20 0 1 {name=l76 lab=vdd}
T {local select inverter} 950 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=ML4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 100 0 0 {name=l77 lab=s1}
C {devices/lab_pin.sym} 860 70 0 1 {name=l78 lab=sb1}
C {devices/lab_pin.sym} 860 130 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 860 100 0 1 {name=l80 lab=vss}
T {local select inverter} 950 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=ML5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l81 lab=s2}
C {devices/lab_pin.sym} 860 250 0 1 {name=l82 lab=sb2}
C {devices/lab_pin.sym} 860 190 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 860 220 0 1 {name=l84 lab=vdd}
T {local select inverter} 950 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 340 0 0 {name=ML6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 340 0 0 {name=l85 lab=s2}
C {devices/lab_pin.sym} 860 310 0 1 {name=l86 lab=sb2}
C {devices/lab_pin.sym} 860 370 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 860 340 0 1 {name=l88 lab=vss}
T {local select inverter} 950 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 460 0 0 {name=ML7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 460 0 0 {name=l89 lab=s3}
C {devices/lab_pin.sym} 860 490 0 1 {name=l90 lab=sb3}
C {devices/lab_pin.sym} 860 430 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 860 460 0 1 {name=l92 lab=vdd}
T {local select inverter} 950 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 580 0 0 {name=ML8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 580 0 0 {name=l93 lab=s3}
C {devices/lab_pin.sym} 860 550 0 1 {name=l94 lab=sb3}
C {devices/lab_pin.sym} 860 610 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 860 580 0 1 {name=l96 lab=vss}
T {local select inverter} 950 570 0 0 0.2 0.2 {}
T {output inverter} 1240 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -260 0 0 {name=MO1 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -260 0 0 {name=l97 lab=mix}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l98 lab=sel}
C {devices/lab_pin.sym} 1280 -290 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1280 -260 0 1 {name=l100 lab=vdd}
T {30 fF of sel net in about 45 ps} 1370 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -140 0 0 {name=MO2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -140 0 0 {name=l101 lab=mix}
C {devices/lab_pin.sym} 1280 -170 0 1 {name=l102 lab=sel}
C {devices/lab_pin.sym} 1280 -110 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1280 -140 0 1 {name=l104 lab=vss}
T {30 fF of sel net in about 45 ps} 1370 -150 0 0 0.2 0.2 {}
