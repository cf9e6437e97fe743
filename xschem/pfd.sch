v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state PFD, dynamic resettable flip-flops, delayed reset} 0 -520 0 0 0.4 0.4 {}
T {flip-flops hold x and qb dynamically for half an input period} 0 -460 0 0 0.25 0.25 {}
T {up and upb each leave qb through two stages, the TG stands in for an inverter} 0 -440 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=fb}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=up}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=upb}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=dn}
C {devices/opin.sym} -300 -190 0 0 {name=p8 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPU1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=rst}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=n_pu}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {off in reset, no contention on n_xu} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -300 0 0 {name=MPU2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l5 lab=ref}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l6 lab=n_xu}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l7 lab=n_pu}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l8 lab=vdd}
T {precharges n_xu while ref is low} 300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=MNU1 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l9 lab=rst}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l10 lab=n_xu}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l12 lab=vss}
T {reset} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -300 0 0 {name=MPU3 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l13 lab=n_xu}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l14 lab=n_qbu}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l16 lab=vdd}
T {clears qb in reset} 820 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=MNU2 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l17 lab=ref}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l18 lab=n_qbu}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l19 lab=n_nu}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l20 lab=vss}
T {sets on the rising edge} 1080 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MNU3 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l21 lab=n_xu}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l22 lab=n_nu}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPD1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l25 lab=rst}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l26 lab=n_pd}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l28 lab=vdd}
T {off in reset, no contention on n_xd} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=MPD2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l29 lab=fb}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l30 lab=n_xd}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l31 lab=n_pd}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l32 lab=vdd}
T {precharges n_xd while fb is low} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=MND1 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l33 lab=rst}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l34 lab=n_xd}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l36 lab=vss}
T {reset} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -100 0 0 {name=MPD3 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l37 lab=n_xd}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l38 lab=n_qbd}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l40 lab=vdd}
T {clears qb in reset} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -100 0 0 {name=MND2 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l41 lab=fb}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l42 lab=n_qbd}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l43 lab=n_nd}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l44 lab=vss}
T {sets on the rising edge} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MND3 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l45 lab=n_xd}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l46 lab=n_nd}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNU4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 70 0 1 {name=l50 lab=n_qbu}
C {devices/lab_pin.sym} 20 130 0 1 {name=l51 lab=n_tu}
C {devices/lab_pin.sym} 20 100 0 1 {name=l52 lab=vss}
T {TG matches one inverter} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 100 0 0 {name=MPU4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 100 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 280 130 0 1 {name=l54 lab=n_qbu}
C {devices/lab_pin.sym} 280 70 0 1 {name=l55 lab=n_tu}
C {devices/lab_pin.sym} 280 100 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MPU5 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 100 0 0 {name=l57 lab=n_tu}
C {devices/lab_pin.sym} 540 130 0 1 {name=l58 lab=up}
C {devices/lab_pin.sym} 540 70 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 540 100 0 1 {name=l60 lab=vdd}
T {up driver} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=MNU5 L=0.15 W=0.63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 100 0 0 {name=l61 lab=n_tu}
C {devices/lab_pin.sym} 800 70 0 1 {name=l62 lab=up}
C {devices/lab_pin.sym} 800 130 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 800 100 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=MPU6 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l65 lab=n_qbu}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l66 lab=n_iu}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MNU6 L=0.15 W=0.63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l69 lab=n_qbu}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l70 lab=n_iu}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPU7 L=0.15 W=2.52 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l73 lab=n_iu}
C {devices/lab_pin.sym} 20 330 0 1 {name=l74 lab=upb}
C {devices/lab_pin.sym} 20 270 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l76 lab=vdd}
T {upb driver} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=MNU7 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 300 0 0 {name=l77 lab=n_iu}
C {devices/lab_pin.sym} 280 270 0 1 {name=l78 lab=upb}
C {devices/lab_pin.sym} 280 330 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 280 300 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MND4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 300 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 540 270 0 1 {name=l82 lab=n_qbd}
C {devices/lab_pin.sym} 540 330 0 1 {name=l83 lab=n_td}
C {devices/lab_pin.sym} 540 300 0 1 {name=l84 lab=vss}
T {TG matches one inverter} 560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 300 0 0 {name=MPD4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 300 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 800 330 0 1 {name=l86 lab=n_qbd}
C {devices/lab_pin.sym} 800 270 0 1 {name=l87 lab=n_td}
C {devices/lab_pin.sym} 800 300 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=MPD5 L=0.15 W=2.52 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l89 lab=n_td}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l90 lab=dn}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l92 lab=vdd}
T {dn driver} 1080 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MND5 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l93 lab=n_td}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l94 lab=dn}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPD6 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l97 lab=n_qbd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l98 lab=n_id}
C {devices/lab_pin.sym} 20 470 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 500 0 0 {name=MND6 L=0.15 W=0.63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 500 0 0 {name=l101 lab=n_qbd}
C {devices/lab_pin.sym} 280 470 0 1 {name=l102 lab=n_id}
C {devices/lab_pin.sym} 280 530 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 280 500 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=MPD7 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 500 0 0 {name=l105 lab=n_id}
C {devices/lab_pin.sym} 540 530 0 1 {name=l106 lab=dnb}
C {devices/lab_pin.sym} 540 470 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 540 500 0 1 {name=l108 lab=vdd}
T {dnb driver} 560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 500 0 0 {name=MND7 L=0.15 W=0.63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 500 0 0 {name=l109 lab=n_id}
C {devices/lab_pin.sym} 800 470 0 1 {name=l110 lab=dnb}
C {devices/lab_pin.sym} 800 530 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 800 500 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 500 0 0 {name=MPR1 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l113 lab=n_qbu}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l114 lab=n_r1}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l116 lab=vdd}
T {NOR of the two qb nodes is up AND dn} 1080 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MPR2 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l117 lab=n_qbd}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l118 lab=n_r0}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l119 lab=n_r1}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l121 lab=n_qbu}
C {devices/lab_pin.sym} 20 670 0 1 {name=l122 lab=n_r0}
C {devices/lab_pin.sym} 20 730 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 700 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 700 0 0 {name=l125 lab=n_qbd}
C {devices/lab_pin.sym} 280 670 0 1 {name=l126 lab=n_r0}
C {devices/lab_pin.sym} 280 730 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 280 700 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=MPR3 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 700 0 0 {name=l129 lab=n_r0}
C {devices/lab_pin.sym} 540 730 0 1 {name=l130 lab=n_r2}
C {devices/lab_pin.sym} 540 670 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 540 700 0 1 {name=l132 lab=vdd}
T {delay, sets the reset width} 560 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 700 0 0 {name=MNR3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 700 0 0 {name=l133 lab=n_r0}
C {devices/lab_pin.sym} 800 670 0 1 {name=l134 lab=n_r2}
C {devices/lab_pin.sym} 800 730 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 800 700 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 700 0 0 {name=MPR4 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l137 lab=n_r2}
C {devices/lab_pin.sym} 1060 730 0 1 {name=l138 lab=rst}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1060 700 0 1 {name=l140 lab=vdd}
T {drives both reset gates} 1080 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MNR4 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l141 lab=n_r2}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l142 lab=rst}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l144 lab=vss}
