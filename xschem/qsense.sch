v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qsense: XOR and XNOR averages into a StrongARM with SR latch} 0 -520 0 0 0.4 0.4 {}
T {complements of i and q} -20 -440 0 0 0.25 0.25 {}
T {same as the gate devices} 70 -370 0 0 0.2 0.2 {}
T {XOR, high while i and q differ} -20 -140 0 0 0.25 0.25 {}
T {p 2.0, n 1.0, wide for offset, far below R1} 70 -70 0 0 0.2 0.2 {}
T {XNOR, the dual of the XOR} 680 -140 0 0 0.25 0.25 {}
T {p 2.0, n 1.0, wide for offset, far below R1} 770 -70 0 0 0.2 0.2 {}
T {every input sees one n and one p in each gate} 0 330 0 0 0.2 0.2 {}
T {stack order set per edge so that the gate delays cancel in the difference} 0 360 0 0 0.2 0.2 {}
T {averagers, three RC sections, slow pole 7 to 13 ns} 1500 -440 0 0 0.25 0.25 {}
T {29 kOhm, several times the gate} 1570 -350 0 0 0.2 0.2 {}
T {100 fF} 1770 -290 0 0 0.2 0.2 {}
T {29 kOhm} 1970 -350 0 0 0.2 0.2 {}
T {60 fF} 2170 -290 0 0 0.2 0.2 {}
T {45 kOhm} 2270 -350 0 0 0.2 0.2 {}
T {40 fF, holds the input against the pair's kick} 2420 -290 0 0 0.2 0.2 {}
T {StrongARM, out_late falls when xor_avg is above xnor_avg} 2480 -440 0 0 0.25 0.25 {}
T {tail, fast enough at 50 MHz} 2720 290 0 0 0.2 0.2 {}
T {pair 4 um2 for low offset} 2570 170 0 0 0.2 0.2 {}
T {latch n, 2/0.3 for offset} 2570 50 0 0 0.2 0.2 {}
T {latch p, 2/0.3 for offset} 2570 -70 0 0 0.2 0.2 {}
T {reset while clk is low} 3170 -350 0 0 0.2 0.2 {}
T {matched inverters, then a NOR latch that holds the decision while clk is low} 3580 -440 0 0 0.25 0.25 {}
T {each StrongARM output sees one inverter whatever the latch holds} 3580 -410 0 0 0.2 0.2 {}
T {n 1.0 p 0.5, switches near 0.7 V, below the losing output's dip} 3580 -20 0 0 0.2 0.2 {}
T {set inputs on the rail side of each stack} 4180 -20 0 0 0.2 0.2 {}
T {p 2.0 in series, n 1.0, the old NAND's drive} 4180 10 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -270 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -210 0 0 {name=p3 lab=i}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=q}
C {devices/ipin.sym} -400 -150 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -400 -120 0 0 {name=p6 lab=iq_late}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l1 lab=i}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l5 lab=i}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l6 lab=ib}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -360 0 0 {name=M3 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l9 lab=q}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l10 lab=qb}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l13 lab=q}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l14 lab=qb}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M5 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l17 lab=i}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l18 lab=xor_pu1}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=M6 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 40 0 0 {name=l21 lab=qb}
C {devices/lab_pin.sym} 20 70 0 1 {name=l22 lab=xor}
C {devices/lab_pin.sym} 20 10 0 1 {name=l23 lab=xor_pu1}
C {devices/lab_pin.sym} 20 40 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M7 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l25 lab=q}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l26 lab=xor_pu2}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 40 0 0 {name=M8 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 40 0 0 {name=l29 lab=ib}
C {devices/lab_pin.sym} 320 70 0 1 {name=l30 lab=xor}
C {devices/lab_pin.sym} 320 10 0 1 {name=l31 lab=xor_pu2}
C {devices/lab_pin.sym} 320 40 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M9 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 160 0 0 {name=l33 lab=q}
C {devices/lab_pin.sym} 20 130 0 1 {name=l34 lab=xor}
C {devices/lab_pin.sym} 20 190 0 1 {name=l35 lab=xor_pd1}
C {devices/lab_pin.sym} 20 160 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l37 lab=i}
C {devices/lab_pin.sym} 20 230 0 1 {name=l38 lab=xor_pd1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 160 0 0 {name=l41 lab=ib}
C {devices/lab_pin.sym} 320 130 0 1 {name=l42 lab=xor}
C {devices/lab_pin.sym} 320 190 0 1 {name=l43 lab=xor_pd2}
C {devices/lab_pin.sym} 320 160 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 260 0 0 {name=l45 lab=qb}
C {devices/lab_pin.sym} 320 230 0 1 {name=l46 lab=xor_pd2}
C {devices/lab_pin.sym} 320 290 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=M13 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l49 lab=ib}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l50 lab=xnor_pu1}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 40 0 0 {name=M14 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 40 0 0 {name=l53 lab=qb}
C {devices/lab_pin.sym} 720 70 0 1 {name=l54 lab=xnor}
C {devices/lab_pin.sym} 720 10 0 1 {name=l55 lab=xnor_pu1}
C {devices/lab_pin.sym} 720 40 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=M15 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l57 lab=q}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l58 lab=xnor_pu2}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 40 0 0 {name=M16 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 40 0 0 {name=l61 lab=i}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l62 lab=xnor}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l63 lab=xnor_pu2}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 160 0 0 {name=l65 lab=i}
C {devices/lab_pin.sym} 720 130 0 1 {name=l66 lab=xnor}
C {devices/lab_pin.sym} 720 190 0 1 {name=l67 lab=xnor_pd1}
C {devices/lab_pin.sym} 720 160 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=M18 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 260 0 0 {name=l69 lab=qb}
C {devices/lab_pin.sym} 720 230 0 1 {name=l70 lab=xnor_pd1}
C {devices/lab_pin.sym} 720 290 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 720 260 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 160 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l74 lab=xnor}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l75 lab=xnor_pd2}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=M20 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 260 0 0 {name=l77 lab=ib}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l78 lab=xnor_pd2}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -340 0 0 {name=R1 W=0.69 L=61.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l81 lab=xor}
C {devices/lab_pin.sym} 1500 -310 0 1 {name=l82 lab=xor_avg1}
C {devices/lab_pin.sym} 1480 -340 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -280 0 0 {name=C1 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -310 0 1 {name=l84 lab=xor_avg1}
C {devices/lab_pin.sym} 1700 -250 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 -340 0 0 {name=R2 W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -370 0 1 {name=l86 lab=xor_avg1}
C {devices/lab_pin.sym} 1900 -310 0 1 {name=l87 lab=xor_avg2}
C {devices/lab_pin.sym} 1880 -340 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -280 0 0 {name=C2 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -310 0 1 {name=l89 lab=xor_avg2}
C {devices/lab_pin.sym} 2100 -250 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 80 0 0 {name=R3 W=0.69 L=61.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 50 0 1 {name=l91 lab=xnor}
C {devices/lab_pin.sym} 1500 110 0 1 {name=l92 lab=xnor_avg1}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 140 0 0 {name=C3 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 110 0 1 {name=l94 lab=xnor_avg1}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 80 0 0 {name=R4 W=0.35 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 50 0 1 {name=l96 lab=xnor_avg1}
C {devices/lab_pin.sym} 1900 110 0 1 {name=l97 lab=xnor_avg2}
C {devices/lab_pin.sym} 1880 80 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 140 0 0 {name=C4 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 110 0 1 {name=l99 lab=xnor_avg2}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2250 -340 0 0 {name=R5 W=0.35 L=45.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 -370 0 1 {name=l177 lab=xor_avg2}
C {devices/lab_pin.sym} 2250 -310 0 1 {name=l178 lab=xor_avg}
C {devices/lab_pin.sym} 2230 -340 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -280 0 0 {name=C5 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -310 0 1 {name=l180 lab=xor_avg}
C {devices/lab_pin.sym} 2400 -250 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2250 80 0 0 {name=R6 W=0.35 L=45.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 50 0 1 {name=l182 lab=xnor_avg2}
C {devices/lab_pin.sym} 2250 110 0 1 {name=l183 lab=xnor_avg}
C {devices/lab_pin.sym} 2230 80 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 140 0 0 {name=C6 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 110 0 1 {name=l185 lab=xnor_avg}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2650 300 0 0 {name=M21 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2630 300 0 0 {name=l101 lab=clk}
C {devices/lab_pin.sym} 2670 270 0 1 {name=l102 lab=tail}
C {devices/lab_pin.sym} 2670 330 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2670 300 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 180 0 0 {name=M22 L=1.0 W=4.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 180 0 0 {name=l105 lab=xor_avg}
C {devices/lab_pin.sym} 2520 150 0 1 {name=l106 lab=node_late}
C {devices/lab_pin.sym} 2520 210 0 1 {name=l107 lab=tail}
C {devices/lab_pin.sym} 2520 180 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 180 0 0 {name=M23 L=1.0 W=4.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 180 0 0 {name=l109 lab=xnor_avg}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l110 lab=node_early}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l111 lab=tail}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 60 0 0 {name=M24 L=0.3 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 60 0 0 {name=l113 lab=out_early}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l114 lab=out_late}
C {devices/lab_pin.sym} 2520 90 0 1 {name=l115 lab=node_late}
C {devices/lab_pin.sym} 2520 60 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 60 0 0 {name=M25 L=0.3 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 60 0 0 {name=l117 lab=out_late}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l118 lab=out_early}
C {devices/lab_pin.sym} 2820 90 0 1 {name=l119 lab=node_early}
C {devices/lab_pin.sym} 2820 60 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -60 0 0 {name=M26 L=0.3 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -60 0 0 {name=l121 lab=out_early}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l122 lab=out_late}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2520 -60 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -60 0 0 {name=M27 L=0.3 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -60 0 0 {name=l125 lab=out_late}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l126 lab=out_early}
C {devices/lab_pin.sym} 2820 -90 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2820 -60 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -340 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 -340 0 0 {name=l129 lab=clk}
C {devices/lab_pin.sym} 3120 -310 0 1 {name=l130 lab=out_late}
C {devices/lab_pin.sym} 3120 -370 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 3120 -340 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -340 0 0 {name=M29 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -340 0 0 {name=l133 lab=clk}
C {devices/lab_pin.sym} 3320 -310 0 1 {name=l134 lab=node_late}
C {devices/lab_pin.sym} 3320 -370 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 3320 -340 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -220 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 -220 0 0 {name=l137 lab=clk}
C {devices/lab_pin.sym} 3120 -190 0 1 {name=l138 lab=node_early}
C {devices/lab_pin.sym} 3120 -250 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 3120 -220 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -220 0 0 {name=M31 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -220 0 0 {name=l141 lab=clk}
C {devices/lab_pin.sym} 3320 -190 0 1 {name=l142 lab=out_early}
C {devices/lab_pin.sym} 3320 -250 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 3320 -220 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -340 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 -340 0 0 {name=l187 lab=out_late}
C {devices/lab_pin.sym} 3620 -310 0 1 {name=l188 lab=set_late}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 3620 -340 0 1 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=M34 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l191 lab=out_late}
C {devices/lab_pin.sym} 3620 -170 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 3620 -230 0 1 {name=l193 lab=set_late}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -340 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -340 0 0 {name=l195 lab=out_early}
C {devices/lab_pin.sym} 3820 -310 0 1 {name=l196 lab=set_early}
C {devices/lab_pin.sym} 3820 -370 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 3820 -340 0 1 {name=l198 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -200 0 0 {name=M38 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=l199 lab=out_early}
C {devices/lab_pin.sym} 3820 -170 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} 3820 -230 0 1 {name=l201 lab=set_early}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -340 0 0 {name=M33 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 -340 0 0 {name=l203 lab=set_early}
C {devices/lab_pin.sym} 4020 -310 0 1 {name=l204 lab=iq_late_mid}
C {devices/lab_pin.sym} 4020 -370 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 4020 -340 0 1 {name=l206 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -240 0 0 {name=M35 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 -240 0 0 {name=l207 lab=iq_early}
C {devices/lab_pin.sym} 4020 -210 0 1 {name=l208 lab=iq_late}
C {devices/lab_pin.sym} 4020 -270 0 1 {name=l209 lab=iq_late_mid}
C {devices/lab_pin.sym} 4020 -240 0 1 {name=l210 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -100 0 0 {name=M37 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 -100 0 0 {name=l211 lab=set_early}
C {devices/lab_pin.sym} 4020 -70 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 4020 -130 0 1 {name=l213 lab=iq_late}
C {devices/lab_pin.sym} 4020 -100 0 1 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -100 0 0 {name=M39 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 -100 0 0 {name=l215 lab=iq_early}
C {devices/lab_pin.sym} 4220 -70 0 1 {name=l216 lab=vss}
C {devices/lab_pin.sym} 4220 -130 0 1 {name=l217 lab=iq_late}
C {devices/lab_pin.sym} 4220 -100 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -340 0 0 {name=M40 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 -340 0 0 {name=l219 lab=set_late}
C {devices/lab_pin.sym} 4420 -310 0 1 {name=l220 lab=iq_early_mid}
C {devices/lab_pin.sym} 4420 -370 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 4420 -340 0 1 {name=l222 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -240 0 0 {name=M41 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 -240 0 0 {name=l223 lab=iq_late}
C {devices/lab_pin.sym} 4420 -210 0 1 {name=l224 lab=iq_early}
C {devices/lab_pin.sym} 4420 -270 0 1 {name=l225 lab=iq_early_mid}
C {devices/lab_pin.sym} 4420 -240 0 1 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -100 0 0 {name=M42 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 -100 0 0 {name=l227 lab=set_late}
C {devices/lab_pin.sym} 4420 -70 0 1 {name=l228 lab=vss}
C {devices/lab_pin.sym} 4420 -130 0 1 {name=l229 lab=iq_early}
C {devices/lab_pin.sym} 4420 -100 0 1 {name=l230 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -100 0 0 {name=M43 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4580 -100 0 0 {name=l231 lab=iq_late}
C {devices/lab_pin.sym} 4620 -70 0 1 {name=l232 lab=vss}
C {devices/lab_pin.sym} 4620 -130 0 1 {name=l233 lab=iq_early}
C {devices/lab_pin.sym} 4620 -100 0 1 {name=l234 lab=vss}
