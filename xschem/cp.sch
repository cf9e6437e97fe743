v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: source-switched pump, 40 uA, hold onto vmid} 0 -520 0 0 0.4 0.4 {}
T {reference branches carry replicas of the switches} 0 -460 0 0 0.25 0.25 {}
T {hold pulls i_cp to vss and lifts n_bp, so both sources stop} 0 -440 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=i_cp}
C {devices/ipin.sym} -300 -190 0 0 {name=p8 lab=hold}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=vmid}
C {devices/iopin.sym} -300 -130 0 0 {name=p10 lab=vctl}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN1 L=2.0 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=i_cp}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=i_cp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=n_srn}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {input diode, 10 uA} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -300 0 0 {name=MN2 L=2.0 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l5 lab=i_cp}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l6 lab=n_bp}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l7 lab=n_srn}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l8 lab=vss}
T {feeds the pfet diode} 300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=MN3 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l10 lab=n_srn}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l12 lab=vss}
T {replica of MN5 at 20 uA} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -300 0 0 {name=MP1 L=1.0 W=8.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l13 lab=n_bp}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l14 lab=n_bp}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l15 lab=n_srp}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l16 lab=vdd}
T {pfet diode, 10 uA} 820 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=MP2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l18 lab=n_srp}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l20 lab=vdd}
T {replica of MP4 at 10 uA} 1080 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP3 L=1.0 W=28.0 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l21 lab=n_bp}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l22 lab=vctl}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l23 lab=n_usw}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l24 lab=vdd}
T {up source, 3.5 x MP1, sets the loop bandwidth} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=MP4 L=0.15 W=8.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l25 lab=upb}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l26 lab=n_usw}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l28 lab=vdd}
T {up switch} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -100 0 0 {name=MP5 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l29 lab=up}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l30 lab=n_usw}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l31 lab=n_usw}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l32 lab=vdd}
T {half-size dummy, cancels MP4 charge} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=MN4 L=2.0 W=14.2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l33 lab=i_cp}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l34 lab=vctl}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l35 lab=n_dsw}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l36 lab=vss}
T {down sink, 14.2 um matches the up source at 0.85 V} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -100 0 0 {name=MN5 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l37 lab=dn}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l38 lab=n_dsw}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l40 lab=vss}
T {down switch} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN6 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l41 lab=dnb}
C {devices/lab_pin.sym} 20 70 0 1 {name=l42 lab=n_dsw}
C {devices/lab_pin.sym} 20 130 0 1 {name=l43 lab=n_dsw}
C {devices/lab_pin.sym} 20 100 0 1 {name=l44 lab=vss}
T {half-size dummy, cancels MN5 charge} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 100 0 0 {name=MP8 L=10 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 100 0 0 {name=l45 lab=n_bp}
C {devices/lab_pin.sym} 280 130 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 280 70 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 280 100 0 1 {name=l48 lab=vdd}
T {decap 40x10 um; at 10x10 each pulse cut Icp by a fifth} 300 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=MN11 L=10 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 100 0 0 {name=l49 lab=i_cp}
C {devices/lab_pin.sym} 540 70 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 540 130 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 540 100 0 1 {name=l52 lab=vss}
T {decap 40x10 um, holds i_cp as MP8 holds n_bp} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 100 0 0 {name=l53 lab=hold}
C {devices/lab_pin.sym} 800 70 0 1 {name=l54 lab=i_cp}
C {devices/lab_pin.sym} 800 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 800 100 0 1 {name=l56 lab=vss}
T {stops both sources in hold} 820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l57 lab=hold}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l59 lab=n_bp}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l60 lab=vss}
T {lifts n_bp in hold, so MP3 stops at once} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l61 lab=hold}
C {devices/lab_pin.sym} 20 270 0 1 {name=l62 lab=vctl}
C {devices/lab_pin.sym} 20 330 0 1 {name=l63 lab=vmid}
C {devices/lab_pin.sym} 20 300 0 1 {name=l64 lab=vss}
T {preset switch, near 400 Ohm} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 300 0 0 {name=MP6 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 300 0 0 {name=l65 lab=n_holdb}
C {devices/lab_pin.sym} 280 330 0 1 {name=l66 lab=vctl}
C {devices/lab_pin.sym} 280 270 0 1 {name=l67 lab=vmid}
C {devices/lab_pin.sym} 280 300 0 1 {name=l68 lab=vdd}
T {pfet half, carries the preset from vdd} 300 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 300 0 0 {name=l69 lab=hold}
C {devices/lab_pin.sym} 540 330 0 1 {name=l70 lab=n_holdb}
C {devices/lab_pin.sym} 540 270 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 540 300 0 1 {name=l72 lab=vdd}
T {hold inverter} 560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 300 0 0 {name=l73 lab=hold}
C {devices/lab_pin.sym} 800 270 0 1 {name=l74 lab=n_holdb}
C {devices/lab_pin.sym} 800 330 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 800 300 0 1 {name=l76 lab=vss}
