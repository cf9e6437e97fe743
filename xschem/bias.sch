v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier, start-up, filtered i_osc, vmid follower} 0 -520 0 0 0.4 0.4 {}
T {core 10 uA, K = 4, Rs sets the current} 0 -460 0 0 0.25 0.25 {}
T {start-up injects into ng until ng turns MS2 on} 0 -440 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=en}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=i_cp}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=i_osc}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=vmid}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=pg}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=ng}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {mirror, |Vov| near 0.2 V} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -300 0 0 {name=MP2 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l5 lab=pg}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l6 lab=pg}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l8 lab=vdd}
T {mirror diode} 300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=MN1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l9 lab=ng}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l10 lab=ng}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l12 lab=vss}
T {unit diode, long for matching} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -300 0 0 {name=MN2 L=2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l13 lab=ng}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l14 lab=pg}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l15 lab=n_rs}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l16 lab=vss}
T {K = 4 units} 820 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -300 0 0 {name=RS W=0.35 L=11.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l17 lab=n_rs}
C {devices/lab_pin.sym} 1040 -270 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l19 lab=vss}
T {Rs near 12 kOhm for 10 uA} 1080 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MP3 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l20 lab=pg}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l21 lab=i_cp}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l23 lab=vdd}
T {i_cp 1:1} 1340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP4 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l24 lab=pg_osc}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l25 lab=i_osc}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l27 lab=vdd}
T {i_osc 1:1 from the filtered gate} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -100 0 0 {name=MN5 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l28 lab=ng}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l29 lab=pg_rep}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l31 lab=vss}
T {5 uA replica branch} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -100 0 0 {name=MP8 L=1 W=3.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l32 lab=pg_rep}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l33 lab=pg_rep}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l35 lab=vdd}
T {replica diode, keeps filter current off pg} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 -100 0 0 {name=RF1 W=0.35 L=370 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -130 0 1 {name=l36 lab=pg_rep}
C {devices/lab_pin.sym} 780 -70 0 1 {name=l37 lab=n_rf}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l38 lab=vss}
T {RF 740 kOhm in two halves} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -100 0 0 {name=RF2 W=0.35 L=370 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -130 0 1 {name=l39 lab=n_rf}
C {devices/lab_pin.sym} 1040 -70 0 1 {name=l40 lab=pg_osc}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l42 lab=pg_osc}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l43 lab=vdd}
T {CF 3.6 pF to vdd, corner near 60 kHz} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 1 {name=l44 lab=pg_osc}
C {devices/lab_pin.sym} 0 130 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 100 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 100 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 280 130 0 1 {name=l47 lab=n_su}
C {devices/lab_pin.sym} 280 70 0 1 {name=l48 lab=en}
C {devices/lab_pin.sym} 280 100 0 1 {name=l49 lab=vdd}
T {weak pull-up near 1 uA, off with en} 300 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=MS2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 100 0 0 {name=l50 lab=ng}
C {devices/lab_pin.sym} 540 70 0 1 {name=l51 lab=n_su}
C {devices/lab_pin.sym} 540 130 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 540 100 0 1 {name=l53 lab=vss}
T {clears n_su near the running ng} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 100 0 0 {name=l54 lab=n_su}
C {devices/lab_pin.sym} 800 70 0 1 {name=l55 lab=pg}
C {devices/lab_pin.sym} 800 130 0 1 {name=l56 lab=ng}
C {devices/lab_pin.sym} 800 100 0 1 {name=l57 lab=vss}
T {start-up injection} 820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l58 lab=en}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l59 lab=pg}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l61 lab=vdd}
T {en low pulls pg to vdd} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MP5 L=1 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l62 lab=pg}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l63 lab=n_a}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l65 lab=vdd}
T {2 uA into the vmid stack} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l66 lab=n_a}
C {devices/lab_pin.sym} 20 270 0 1 {name=l67 lab=n_a}
C {devices/lab_pin.sym} 20 330 0 1 {name=l68 lab=n_m}
C {devices/lab_pin.sym} 20 300 0 1 {name=l69 lab=vss}
T {replica of MN4} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 300 0 0 {name=MP6 L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 300 0 0 {name=l70 lab=n_b}
C {devices/lab_pin.sym} 280 330 0 1 {name=l71 lab=n_b}
C {devices/lab_pin.sym} 280 270 0 1 {name=l72 lab=n_m}
C {devices/lab_pin.sym} 280 300 0 1 {name=l73 lab=n_m}
T {replica of MP7, own well} 300 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 300 0 0 {name=RM W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 270 0 1 {name=l74 lab=n_b}
C {devices/lab_pin.sym} 520 330 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 500 300 0 0 {name=l76 lab=vss}
T {RM sets vmid near 0.85 V} 560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 300 0 0 {name=MN4 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 300 0 0 {name=l77 lab=n_a}
C {devices/lab_pin.sym} 800 270 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 800 330 0 1 {name=l79 lab=vmid}
C {devices/lab_pin.sym} 800 300 0 1 {name=l80 lab=vss}
T {sources the preset, 10 uA idle} 820 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 300 0 0 {name=MP7 L=0.5 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l81 lab=n_b}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l83 lab=vmid}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l84 lab=vmid}
T {sinks the preset, own well} 1080 340 0 0 0.2 0.2 {}
