v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtrim: switched-load duty trim and clock splitter} 0 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -530 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -500 0 0 {name=p3 lab=osc}
C {devices/ipin.sym} -400 -470 0 0 {name=p4 lab=t0}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=t1}
C {devices/ipin.sym} -400 -410 0 0 {name=p6 lab=t2}
C {devices/ipin.sym} -400 -380 0 0 {name=p7 lab=t3}
C {devices/ipin.sym} -400 -350 0 0 {name=p8 lab=t4}
C {devices/ipin.sym} -400 -320 0 0 {name=p9 lab=t5}
C {devices/opin.sym} -400 -290 0 0 {name=p10 lab=clk}
C {devices/opin.sym} -400 -260 0 0 {name=p11 lab=clkb}
T {Trim stages} -220 -240 0 0 0.25 0.25 {}
T {The code moves load from one slow node to the other, so the centre of the range follows the two stages at every corner.} -220 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=MPI L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l1 lab=osc}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l3 lab=inb}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l4 lab=vdd}
T {low trip point, so that the operating point settles with osc at mid-supply, equal to r2} -130 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 20 0 0 {name=MNI L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 20 0 0 {name=l5 lab=osc}
C {devices/lab_pin.sym} -180 -10 0 1 {name=l6 lab=inb}
C {devices/lab_pin.sym} -180 50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 20 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPA L=0.15 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l9 lab=inb}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l11 lab=late}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l12 lab=vdd}
T {pull-up sets the step} 370 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=MNA L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 20 0 0 {name=l13 lab=inb}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l14 lab=late}
C {devices/lab_pin.sym} 320 50 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 20 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l17 lab=late}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l19 lab=r1}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l20 lab=vdd}
T {small, to keep late light} 870 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 20 0 0 {name=MNR1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 20 0 0 {name=l21 lab=late}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l22 lab=r1}
C {devices/lab_pin.sym} 820 50 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 20 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MPR2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l25 lab=r1}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l27 lab=r2}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 20 0 0 {name=MNR2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 20 0 0 {name=l29 lab=r1}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l30 lab=r2}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MPB L=0.15 W=2.95 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l33 lab=r2}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l35 lab=early}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l36 lab=vdd}
T {weaker pull-up centres code 32} 1870 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 20 0 0 {name=MNB L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 20 0 0 {name=l37 lab=r2}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l38 lab=early}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1820 20 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -100 0 0 {name=MPC L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l41 lab=early}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l43 lab=back0}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l44 lab=vdd}
T {equal to r1} 2370 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 20 0 0 {name=MNC L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 20 0 0 {name=l45 lab=early}
C {devices/lab_pin.sym} 2320 -10 0 1 {name=l46 lab=back0}
C {devices/lab_pin.sym} 2320 50 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2320 20 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -100 0 0 {name=MPD1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l49 lab=back0}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l51 lab=back1}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 20 0 0 {name=MND1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 20 0 0 {name=l53 lab=back0}
C {devices/lab_pin.sym} 2820 -10 0 1 {name=l54 lab=back1}
C {devices/lab_pin.sym} 2820 50 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2820 20 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -100 0 0 {name=MPD2 L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -100 0 0 {name=l57 lab=back1}
C {devices/lab_pin.sym} 3320 -130 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 3320 -70 0 1 {name=l59 lab=back}
C {devices/lab_pin.sym} 3320 -100 0 1 {name=l60 lab=vdd}
T {drives the splitter against its latch} 3370 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 20 0 0 {name=MND2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 20 0 0 {name=l61 lab=back1}
C {devices/lab_pin.sym} 3320 -10 0 1 {name=l62 lab=back}
C {devices/lab_pin.sym} 3320 50 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 3320 20 0 1 {name=l64 lab=vss}
T {Code banks} -220 160 0 0 0.25 0.25 {}
T {Each load gate has its own inverter scaled with its bit, so every gate recovers from the charge that the moving node couples into it at the same rate and the bits stay binary.} -220 190 0 0 0.15 0.15 {}
T {The loads are lvt so that their channels hold through the part of the rise that sets the delay at ss, -40 C. Drain and source both sit on the trimmed node, which leaves no floating node.} -220 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 320 0 0 {name=MS0 L=0.19 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -220 320 0 0 {name=l65 lab=g0}
C {devices/lab_pin.sym} -180 290 0 1 {name=l66 lab=late}
C {devices/lab_pin.sym} -180 350 0 1 {name=l67 lab=late}
C {devices/lab_pin.sym} -180 320 0 1 {name=l68 lab=vss}
T {gate load, channel on late while g high} -130 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 480 0 0 {name=MGP0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 480 0 0 {name=l69 lab=t0}
C {devices/lab_pin.sym} -180 450 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} -180 510 0 1 {name=l71 lab=g0}
C {devices/lab_pin.sym} -180 480 0 1 {name=l72 lab=vdd}
T {on while t low} -130 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 600 0 0 {name=MGN0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 600 0 0 {name=l73 lab=t0}
C {devices/lab_pin.sym} -180 570 0 1 {name=l74 lab=g0}
C {devices/lab_pin.sym} -180 630 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} -180 600 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 760 0 0 {name=MHP0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 760 0 0 {name=l77 lab=g0}
C {devices/lab_pin.sym} -180 730 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} -180 790 0 1 {name=l79 lab=h0}
C {devices/lab_pin.sym} -180 760 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 880 0 0 {name=MHN0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 880 0 0 {name=l81 lab=g0}
C {devices/lab_pin.sym} -180 850 0 1 {name=l82 lab=h0}
C {devices/lab_pin.sym} -180 910 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} -180 880 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 1040 0 0 {name=MT0 L=0.19 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -220 1040 0 0 {name=l85 lab=h0}
C {devices/lab_pin.sym} -180 1010 0 1 {name=l86 lab=early}
C {devices/lab_pin.sym} -180 1070 0 1 {name=l87 lab=early}
C {devices/lab_pin.sym} -180 1040 0 1 {name=l88 lab=vss}
T {gate load on early while t high} -130 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 320 0 0 {name=MS1 L=0.19 W=0.84 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 320 0 0 {name=l89 lab=g1}
C {devices/lab_pin.sym} 320 290 0 1 {name=l90 lab=late}
C {devices/lab_pin.sym} 320 350 0 1 {name=l91 lab=late}
C {devices/lab_pin.sym} 320 320 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=MGP1 L=0.15 W=0.84 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 480 0 0 {name=l93 lab=t1}
C {devices/lab_pin.sym} 320 450 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 320 510 0 1 {name=l95 lab=g1}
C {devices/lab_pin.sym} 320 480 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MGN1 L=0.15 W=0.84 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 600 0 0 {name=l97 lab=t1}
C {devices/lab_pin.sym} 320 570 0 1 {name=l98 lab=g1}
C {devices/lab_pin.sym} 320 630 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 760 0 0 {name=MHP1 L=0.15 W=0.84 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 760 0 0 {name=l101 lab=g1}
C {devices/lab_pin.sym} 320 730 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 320 790 0 1 {name=l103 lab=h1}
C {devices/lab_pin.sym} 320 760 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=MHN1 L=0.15 W=0.84 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 880 0 0 {name=l105 lab=g1}
C {devices/lab_pin.sym} 320 850 0 1 {name=l106 lab=h1}
C {devices/lab_pin.sym} 320 910 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 320 880 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1040 0 0 {name=MT1 L=0.19 W=0.84 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l109 lab=h1}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l110 lab=early}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l111 lab=early}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 320 0 0 {name=MS2 L=0.19 W=1.68 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 320 0 0 {name=l113 lab=g2}
C {devices/lab_pin.sym} 820 290 0 1 {name=l114 lab=late}
C {devices/lab_pin.sym} 820 350 0 1 {name=l115 lab=late}
C {devices/lab_pin.sym} 820 320 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=MGP2 L=0.15 W=1.68 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 480 0 0 {name=l117 lab=t2}
C {devices/lab_pin.sym} 820 450 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 820 510 0 1 {name=l119 lab=g2}
C {devices/lab_pin.sym} 820 480 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MGN2 L=0.15 W=1.68 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l121 lab=t2}
C {devices/lab_pin.sym} 820 570 0 1 {name=l122 lab=g2}
C {devices/lab_pin.sym} 820 630 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 760 0 0 {name=MHP2 L=0.15 W=1.68 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 760 0 0 {name=l125 lab=g2}
C {devices/lab_pin.sym} 820 730 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 820 790 0 1 {name=l127 lab=h2}
C {devices/lab_pin.sym} 820 760 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 880 0 0 {name=MHN2 L=0.15 W=1.68 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 880 0 0 {name=l129 lab=g2}
C {devices/lab_pin.sym} 820 850 0 1 {name=l130 lab=h2}
C {devices/lab_pin.sym} 820 910 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 820 880 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1040 0 0 {name=MT2 L=0.19 W=1.68 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l133 lab=h2}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l134 lab=early}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l135 lab=early}
C {devices/lab_pin.sym} 820 1040 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 320 0 0 {name=MS3 L=0.19 W=3.36 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l137 lab=g3}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l138 lab=late}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l139 lab=late}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=MGP3 L=0.15 W=3.36 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l141 lab=t3}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l143 lab=g3}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MGN3 L=0.15 W=3.36 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l145 lab=t3}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l146 lab=g3}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 760 0 0 {name=MHP3 L=0.15 W=3.36 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 760 0 0 {name=l149 lab=g3}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1320 790 0 1 {name=l151 lab=h3}
C {devices/lab_pin.sym} 1320 760 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 880 0 0 {name=MHN3 L=0.15 W=3.36 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l153 lab=g3}
C {devices/lab_pin.sym} 1320 850 0 1 {name=l154 lab=h3}
C {devices/lab_pin.sym} 1320 910 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1320 880 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1040 0 0 {name=MT3 L=0.19 W=3.36 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l157 lab=h3}
C {devices/lab_pin.sym} 1320 1010 0 1 {name=l158 lab=early}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l159 lab=early}
C {devices/lab_pin.sym} 1320 1040 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 320 0 0 {name=MS4 L=0.19 W=6.72 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l161 lab=g4}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l162 lab=late}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l163 lab=late}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MGP4 L=0.15 W=6.72 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l165 lab=t4}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l167 lab=g4}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MGN4 L=0.15 W=6.72 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l169 lab=t4}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l170 lab=g4}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 760 0 0 {name=MHP4 L=0.15 W=6.72 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 760 0 0 {name=l173 lab=g4}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1820 790 0 1 {name=l175 lab=h4}
C {devices/lab_pin.sym} 1820 760 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=MHN4 L=0.15 W=6.72 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 880 0 0 {name=l177 lab=g4}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l178 lab=h4}
C {devices/lab_pin.sym} 1820 910 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1820 880 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1040 0 0 {name=MT4 L=0.19 W=6.72 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l181 lab=h4}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l182 lab=early}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l183 lab=early}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 320 0 0 {name=MS5 L=0.19 W=13.44 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l185 lab=g5}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l186 lab=late}
C {devices/lab_pin.sym} 2320 350 0 1 {name=l187 lab=late}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 480 0 0 {name=MGP5 L=0.15 W=13.44 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 480 0 0 {name=l189 lab=t5}
C {devices/lab_pin.sym} 2320 450 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 2320 510 0 1 {name=l191 lab=g5}
C {devices/lab_pin.sym} 2320 480 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=MGN5 L=0.15 W=13.44 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l193 lab=t5}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l194 lab=g5}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 760 0 0 {name=MHP5 L=0.15 W=13.44 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 760 0 0 {name=l197 lab=g5}
C {devices/lab_pin.sym} 2320 730 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 2320 790 0 1 {name=l199 lab=h5}
C {devices/lab_pin.sym} 2320 760 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 880 0 0 {name=MHN5 L=0.15 W=13.44 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 880 0 0 {name=l201 lab=g5}
C {devices/lab_pin.sym} 2320 850 0 1 {name=l202 lab=h5}
C {devices/lab_pin.sym} 2320 910 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2320 880 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1040 0 0 {name=MT5 L=0.19 W=13.44 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 1040 0 0 {name=l205 lab=h5}
C {devices/lab_pin.sym} 2320 1010 0 1 {name=l206 lab=early}
C {devices/lab_pin.sym} 2320 1070 0 1 {name=l207 lab=early}
C {devices/lab_pin.sym} 2320 1040 0 1 {name=l208 lab=vss}
T {Splitter} -220 1180 0 0 0.25 0.25 {}
T {clk comes through an inverter and clkb through a pass gate. The latch on their inputs holds the crossings together across corners.} -220 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1340 0 0 {name=MTN L=0.15 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 1340 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} -180 1310 0 1 {name=l210 lab=pass}
C {devices/lab_pin.sym} -180 1370 0 1 {name=l211 lab=back}
C {devices/lab_pin.sym} -180 1340 0 1 {name=l212 lab=vss}
T {always-on pass gate} -130 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1460 0 0 {name=MTP L=0.15 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 1460 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} -180 1430 0 1 {name=l214 lab=back}
C {devices/lab_pin.sym} -180 1490 0 1 {name=l215 lab=pass}
C {devices/lab_pin.sym} -180 1460 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1340 0 0 {name=MP5 L=0.15 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1340 0 0 {name=l217 lab=back}
C {devices/lab_pin.sym} 320 1310 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l219 lab=inner}
C {devices/lab_pin.sym} 320 1340 0 1 {name=l220 lab=vdd}
T {sets I minus Q at div2} 370 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1460 0 0 {name=MN5 L=0.15 W=1.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1460 0 0 {name=l221 lab=back}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l222 lab=inner}
C {devices/lab_pin.sym} 320 1490 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 320 1460 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1340 0 0 {name=MPX3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1340 0 0 {name=l225 lab=inner}
C {devices/lab_pin.sym} 820 1310 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l227 lab=pass}
C {devices/lab_pin.sym} 820 1340 0 1 {name=l228 lab=vdd}
T {latch} 870 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1460 0 0 {name=MNX3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1460 0 0 {name=l229 lab=inner}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l230 lab=pass}
C {devices/lab_pin.sym} 820 1490 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 820 1460 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1340 0 0 {name=MPX4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1340 0 0 {name=l233 lab=pass}
C {devices/lab_pin.sym} 1320 1310 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l235 lab=inner}
C {devices/lab_pin.sym} 1320 1340 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1460 0 0 {name=MNX4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1460 0 0 {name=l237 lab=pass}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l238 lab=inner}
C {devices/lab_pin.sym} 1320 1490 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1320 1460 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1340 0 0 {name=MP4 L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1340 0 0 {name=l241 lab=pass}
C {devices/lab_pin.sym} 1820 1310 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l243 lab=clkb}
C {devices/lab_pin.sym} 1820 1340 0 1 {name=l244 lab=vdd}
T {29 um of div2 gate} 1870 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1460 0 0 {name=MN4 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1460 0 0 {name=l245 lab=pass}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l246 lab=clkb}
C {devices/lab_pin.sym} 1820 1490 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1820 1460 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1340 0 0 {name=MP6 L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1340 0 0 {name=l249 lab=inner}
C {devices/lab_pin.sym} 2320 1310 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 2320 1370 0 1 {name=l251 lab=clk}
C {devices/lab_pin.sym} 2320 1340 0 1 {name=l252 lab=vdd}
T {same load as clkb} 2370 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1460 0 0 {name=MN6 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1460 0 0 {name=l253 lab=inner}
C {devices/lab_pin.sym} 2320 1430 0 1 {name=l254 lab=clk}
C {devices/lab_pin.sym} 2320 1490 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 2320 1460 0 1 {name=l256 lab=vss}
