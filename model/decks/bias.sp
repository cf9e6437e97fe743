bias start-up from enable and vmid
* =============================================================================
* bias.sp              bias start-up time and vmid
* =============================================================================
vdd  vdd 0 {vdd}
ven  ens 0 pwl(0 0 20n 0 20.1n {vdd})
ren  ens en 1k
xbias vdd 0 en icp iosc vmid bias
xcp  vdd 0 0 vdd 0 vdd icp 0 vmid vctl cp
cvc  vctl 0 10p
cvm  vmid 0 10f

* i_osc is the ring's tail gate, so it drives a copy of the tail (nfet lvt
* 75/1, 25 fingers, over its res_high_po) with the rail held at 0.75 V, and
* the ring's own i_osc filter capacitor
xtail rail iosc stail 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
xrtail 0 stail 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
xcf   iosc 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1
vrail rail 0 0.75
cwio  iosc 0 10f

.control
tran 2n 20u 0 5n
wrdata bias_start i(vrail) v(vmid)
.endc
.end
