v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state NAND PFD, static flip-flops, delayed reset} 0 -520 0 0 0.4 0.4 {}
T {nine-gate NAND detector behind input inverters, so it acts on rising edges} 0 -460 0 0 0.25 0.25 {}
T {reset is NAND(up, dn) through two inverters, it ends only after both arm latches have cleared} 0 -440 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=fb}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=up}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=upb}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=dn}
C {devices/opin.sym} -300 -190 0 0 {name=p8 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPIU L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=refb}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {light load on the 200 Ohm source} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -300 0 0 {name=MNIU L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l5 lab=ref}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l6 lab=refb}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -300 0 0 {name=MPAU1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l9 lab=refb}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l10 lab=n_au}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l12 lab=vdd}
T {edge gate, drives the 2 um stack} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -300 0 0 {name=MPAU2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l13 lab=n_qu}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l14 lab=n_au}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=MNAU1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l17 lab=refb}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l18 lab=n_au}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l19 lab=n_au1}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MNAU2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l21 lab=n_qu}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l22 lab=n_au1}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPBU1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l25 lab=n_au}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l26 lab=n_bu}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l28 lab=vdd}
T {arm latch, off the critical path} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=MPBU2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l29 lab=n_cu}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l30 lab=n_bu}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=MNBU1 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l33 lab=n_au}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l34 lab=n_bu}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l35 lab=n_bu1}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=MNBU2 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l37 lab=n_cu}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l38 lab=n_bu1}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -100 0 0 {name=MPCU1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l41 lab=n_bu}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l42 lab=n_cu}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l44 lab=vdd}
T {minimum, as the arm latch} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MPCU2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l45 lab=rstb}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l46 lab=n_cu}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNCU1 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l49 lab=n_bu}
C {devices/lab_pin.sym} 20 70 0 1 {name=l50 lab=n_cu}
C {devices/lab_pin.sym} 20 130 0 1 {name=l51 lab=n_cu1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=MNCU2 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 100 0 0 {name=l53 lab=rstb}
C {devices/lab_pin.sym} 280 70 0 1 {name=l54 lab=n_cu1}
C {devices/lab_pin.sym} 280 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 280 100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MPQU1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 100 0 0 {name=l57 lab=n_au}
C {devices/lab_pin.sym} 540 130 0 1 {name=l58 lab=n_qu}
C {devices/lab_pin.sym} 540 70 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 540 100 0 1 {name=l60 lab=vdd}
T {set and data pfets minimum} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 100 0 0 {name=MPQU2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 100 0 0 {name=l61 lab=n_bu}
C {devices/lab_pin.sym} 800 130 0 1 {name=l62 lab=n_qu}
C {devices/lab_pin.sym} 800 70 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 800 100 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=MPQU3 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l65 lab=rstb}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l66 lab=n_qu}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l68 lab=vdd}
T {reset pfet, fast clear} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MNQU1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l69 lab=n_au}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l70 lab=n_qu}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l71 lab=n_qu1}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l72 lab=vss}
T {stack sized for the set edge} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNQU2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l73 lab=n_bu}
C {devices/lab_pin.sym} 20 270 0 1 {name=l74 lab=n_qu1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l75 lab=n_qu2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=MNQU3 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 300 0 0 {name=l77 lab=rstb}
C {devices/lab_pin.sym} 280 270 0 1 {name=l78 lab=n_qu2}
C {devices/lab_pin.sym} 280 330 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 280 300 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MPID L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 300 0 0 {name=l81 lab=fb}
C {devices/lab_pin.sym} 540 330 0 1 {name=l82 lab=fbb}
C {devices/lab_pin.sym} 540 270 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 540 300 0 1 {name=l84 lab=vdd}
T {light load on the 200 Ohm source} 560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=MNID L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 300 0 0 {name=l85 lab=fb}
C {devices/lab_pin.sym} 800 270 0 1 {name=l86 lab=fbb}
C {devices/lab_pin.sym} 800 330 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 800 300 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=MPAD1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l89 lab=fbb}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l90 lab=n_ad}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l92 lab=vdd}
T {edge gate, drives the 2 um stack} 1080 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MPAD2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l93 lab=n_qd}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l94 lab=n_ad}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNAD1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l97 lab=fbb}
C {devices/lab_pin.sym} 20 470 0 1 {name=l98 lab=n_ad}
C {devices/lab_pin.sym} 20 530 0 1 {name=l99 lab=n_ad1}
C {devices/lab_pin.sym} 20 500 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 500 0 0 {name=MNAD2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 500 0 0 {name=l101 lab=n_qd}
C {devices/lab_pin.sym} 280 470 0 1 {name=l102 lab=n_ad1}
C {devices/lab_pin.sym} 280 530 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 280 500 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=MPBD1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 500 0 0 {name=l105 lab=n_ad}
C {devices/lab_pin.sym} 540 530 0 1 {name=l106 lab=n_bd}
C {devices/lab_pin.sym} 540 470 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 540 500 0 1 {name=l108 lab=vdd}
T {arm latch, off the critical path} 560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 500 0 0 {name=MPBD2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 500 0 0 {name=l109 lab=n_cd}
C {devices/lab_pin.sym} 800 530 0 1 {name=l110 lab=n_bd}
C {devices/lab_pin.sym} 800 470 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 800 500 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 0 {name=MNBD1 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l113 lab=n_ad}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l114 lab=n_bd}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l115 lab=n_bd1}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MNBD2 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l117 lab=n_cd}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l118 lab=n_bd1}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPCD1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l121 lab=n_bd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l122 lab=n_cd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 20 700 0 1 {name=l124 lab=vdd}
T {minimum, as the arm latch} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 700 0 0 {name=MPCD2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 700 0 0 {name=l125 lab=rstb}
C {devices/lab_pin.sym} 280 730 0 1 {name=l126 lab=n_cd}
C {devices/lab_pin.sym} 280 670 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 280 700 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=MNCD1 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 700 0 0 {name=l129 lab=n_bd}
C {devices/lab_pin.sym} 540 670 0 1 {name=l130 lab=n_cd}
C {devices/lab_pin.sym} 540 730 0 1 {name=l131 lab=n_cd1}
C {devices/lab_pin.sym} 540 700 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 700 0 0 {name=MNCD2 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 700 0 0 {name=l133 lab=rstb}
C {devices/lab_pin.sym} 800 670 0 1 {name=l134 lab=n_cd1}
C {devices/lab_pin.sym} 800 730 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 800 700 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 700 0 0 {name=MPQD1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l137 lab=n_ad}
C {devices/lab_pin.sym} 1060 730 0 1 {name=l138 lab=n_qd}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1060 700 0 1 {name=l140 lab=vdd}
T {set and data pfets minimum} 1080 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=MPQD2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l141 lab=n_bd}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l142 lab=n_qd}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPQD3 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l145 lab=rstb}
C {devices/lab_pin.sym} 20 930 0 1 {name=l146 lab=n_qd}
C {devices/lab_pin.sym} 20 870 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l148 lab=vdd}
T {reset pfet, fast clear} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=MNQD1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 900 0 0 {name=l149 lab=n_ad}
C {devices/lab_pin.sym} 280 870 0 1 {name=l150 lab=n_qd}
C {devices/lab_pin.sym} 280 930 0 1 {name=l151 lab=n_qd1}
C {devices/lab_pin.sym} 280 900 0 1 {name=l152 lab=vss}
T {stack sized for the set edge} 300 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=MNQD2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 900 0 0 {name=l153 lab=n_bd}
C {devices/lab_pin.sym} 540 870 0 1 {name=l154 lab=n_qd1}
C {devices/lab_pin.sym} 540 930 0 1 {name=l155 lab=n_qd2}
C {devices/lab_pin.sym} 540 900 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 900 0 0 {name=MNQD3 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 900 0 0 {name=l157 lab=rstb}
C {devices/lab_pin.sym} 800 870 0 1 {name=l158 lab=n_qd2}
C {devices/lab_pin.sym} 800 930 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 800 900 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 900 0 0 {name=MPOU L=0.15 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l161 lab=n_qu}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l162 lab=up}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1060 900 0 1 {name=l164 lab=vdd}
T {up, weak enough to match the upb path} 1080 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=MNOU L=0.15 W=0.63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l165 lab=n_qu}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l166 lab=up}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPXU L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l169 lab=n_qu}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l170 lab=n_xu}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l172 lab=vdd}
T {fast first stage of the upb path} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1100 0 0 {name=MNXU L=0.15 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l173 lab=n_qu}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l174 lab=n_xu}
C {devices/lab_pin.sym} 280 1130 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 280 1100 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=MPBU L=0.15 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l177 lab=n_xu}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l178 lab=upb}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l180 lab=vdd}
T {upb, into the 8 um pump switch} 560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=MNBU L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l181 lab=n_xu}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l182 lab=upb}
C {devices/lab_pin.sym} 800 1130 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 800 1100 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1100 0 0 {name=MPOD L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l185 lab=n_qd}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l186 lab=dn}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1060 1100 0 1 {name=l188 lab=vdd}
T {dn, into the 4 um pump switch} 1080 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=MNOD L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l189 lab=n_qd}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l190 lab=dn}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPXD L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l193 lab=n_qd}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l194 lab=n_xd}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l196 lab=vdd}
T {fast first stage of the dnb path} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1300 0 0 {name=MNXD L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l197 lab=n_qd}
C {devices/lab_pin.sym} 280 1270 0 1 {name=l198 lab=n_xd}
C {devices/lab_pin.sym} 280 1330 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 280 1300 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=MPBD L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l201 lab=n_xd}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l202 lab=dnb}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l204 lab=vdd}
T {dnb, matched to dn} 560 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1300 0 0 {name=MNBD L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l205 lab=n_xd}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l206 lab=dnb}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 800 1300 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1300 0 0 {name=MPRS1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l209 lab=up}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l210 lab=n_rs}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l212 lab=vdd}
T {both outputs high, 2 um stack} 1080 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1300 0 0 {name=MPRS2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l213 lab=dn}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l214 lab=n_rs}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNRS1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l217 lab=up}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l218 lab=n_rs}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l219 lab=n_rs1}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1500 0 0 {name=MNRS2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l221 lab=dn}
C {devices/lab_pin.sym} 280 1470 0 1 {name=l222 lab=n_rs1}
C {devices/lab_pin.sym} 280 1530 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 280 1500 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=MPDL1 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l225 lab=n_rs}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l226 lab=n_rsd}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l228 lab=vdd}
T {delay, sets the 200 ps reset} 560 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1500 0 0 {name=MNDL1 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l229 lab=n_rs}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l230 lab=n_rsd}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 800 1500 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1500 0 0 {name=MPDL2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l233 lab=n_rsd}
C {devices/lab_pin.sym} 1060 1530 0 1 {name=l234 lab=rstb}
C {devices/lab_pin.sym} 1060 1470 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 1060 1500 0 1 {name=l236 lab=vdd}
T {sharp fall on four reset inputs} 1080 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1500 0 0 {name=MNDL2 L=0.15 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l237 lab=n_rsd}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l238 lab=rstb}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1320 1500 0 1 {name=l240 lab=vss}
