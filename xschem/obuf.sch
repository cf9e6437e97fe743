v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf: four-stage tapered inverter into 200 fF of spine} 0 -420 0 0 0.4 0.4 {}
T {stage 1} -20 -340 0 0 0.25 0.25 {}
T {3.3 um for delay matching} 70 -210 0 0 0.2 0.2 {}
T {p/n near 2.6} 70 -70 0 0 0.2 0.2 {}
T {stage 2} 300 -340 0 0 0.25 0.25 {}
T {small pfet, n2 rises late, trims the high time} 390 -210 0 0 0.2 0.2 {}
T {strong nfet for the stage 3 gates} 390 -70 0 0 0.2 0.2 {}
T {stage 3} 620 -340 0 0 0.25 0.25 {}
T {L = 0.3 um for matching} 710 -210 0 0 0.2 0.2 {}
T {p/n near 2.8, drive of a 3.3/1.2 stage} 710 -70 0 0 0.2 0.2 {}
T {stage 4, 200 fF of spine} 940 -340 0 0 0.25 0.25 {}
T {rise near 77 ps at tt} 1030 -210 0 0 0.2 0.2 {}
T {fall near 83 ps at tt} 1030 -70 0 0 0.2 0.2 {}
T {four stages, so out has the polarity of in} 0 100 0 0 0.2 0.2 {}
T {p/n near 3.4 at the output for equal edges through the spine} 0 130 0 0 0.2 0.2 {}
T {Stage 3 has four times the area of a minimum-length stage of the same drive, to cut its threshold mismatch. Stage 2 is n-heavy, so the high time the buffer adds falls from ff to ss (5 to -12 ps), against the divide-by-2 phases, whose high time rises by 32 ps.} 0 160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -270 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -210 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=3.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 lab=n1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l6 lab=n1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 0 0 {name=M3 L=0.15 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 340 -170 0 1 {name=l10 lab=n2}
C {devices/lab_pin.sym} 340 -230 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 -60 0 0 {name=M4 L=0.15 W=5.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 340 -90 0 1 {name=l14 lab=n2}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -200 0 0 {name=M5 L=0.3 W=6.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l17 lab=n2}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l18 lab=n3}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 -60 0 0 {name=M6 L=0.3 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l22 lab=n3}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=M7 L=0.15 W=36 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l25 lab=n3}
C {devices/lab_pin.sym} 980 -170 0 1 {name=l26 lab=out}
C {devices/lab_pin.sym} 980 -230 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 -60 0 0 {name=M8 L=0.15 W=10.6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -60 0 0 {name=l29 lab=n3}
C {devices/lab_pin.sym} 980 -90 0 1 {name=l30 lab=out}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l32 lab=vss}
