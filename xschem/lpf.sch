v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: 33 kOhm in series with 10 pF, 0.53 pF in shunt} 0 -520 0 0 0.4 0.4 {}
T {C1 as six MIM units, each under the 30 um limit} 0 -460 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vctl}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=0.35 L=32.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 lab=vctl}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 lab=n_c1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
T {33 kOhm, about 1 kOhm per um at 0.35 um} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -300 0 0 {name=C1A model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l4 lab=n_c1}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l5 lab=vss}
T {1.67 pF} 300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -300 0 0 {name=C1B model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l6 lab=n_c1}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -300 0 0 {name=C1C model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -330 0 1 {name=l8 lab=n_c1}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -300 0 0 {name=C1D model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l10 lab=n_c1}
C {devices/lab_pin.sym} 1040 -270 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1E model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l12 lab=n_c1}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -100 0 0 {name=C1F model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l14 lab=n_c1}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -100 0 0 {name=C2 model=cap_mim_m3_1 W=16.1 L=16.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l16 lab=vctl}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l17 lab=vss}
T {0.53 pF} 560 -60 0 0 0.2 0.2 {}
