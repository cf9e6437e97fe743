bias bench: output currents, vmid, start-up after en and after supply ramps
* =============================================================================
* bias.sp              bias outputs, start-up and ramp recovery
* =============================================================================
* i_osc is the gate of the ring tail through RF, so each copy of the cell drives
* a copy of the ring's fixed tail, held at the rail level, with the ring's CF.
* The tail current is given per finger (25 fingers), which is the cell's 10 uA
* output.
.param vrail = 0.75
.param tramp = 100u
.param tsettle = 40u
.param tdown   = 30u
.param tafter  = 0.6u

* -----------------------------------------------------------------------------
* Steady supply, en stepped at 0.2 us through the logic's 1 kOhm
* -----------------------------------------------------------------------------
vdda  vdda 0 {vdd}
ven   ensrc 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren   ensrc ena 1k
xbiasa vdda 0 ena icpa ioa vmida bias
vcpa  icpa dcpa 0
xdcpa dcpa dcpa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtaila rla ioa sta 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
xcfa ioa 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1
xrtaila 0 sta 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrla  rla 0 {vrail}
cw_ioa ioa 0 10f
cw_vma vmida 0 10f

* -----------------------------------------------------------------------------
* Short power-downs of 0.3, 1 and 3 us after settling
* -----------------------------------------------------------------------------
ven1p  ensrc1p 0 pwl(0 0 0.2u 0 0.201u {vdd} {tdown} {vdd} {tdown + 1n} 0
+ {tdown + 1n + 0.3u} 0 {tdown + 2n + 0.3u} {vdd})
ren1p  ensrc1p en1p 1k
xbias1p vdd1p 0 en1p icp1p io1p vmid1p bias
vdd1p  vdd1p 0 {vdd}
xdcp1p icp1p icp1p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtail1p rl1p io1p st1p 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
xcf1p io1p 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1
xrtail1p 0 st1p 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrl1p  rl1p 0 {vrail}
cw_io1p io1p 0 10f

ven2p  ensrc2p 0 pwl(0 0 0.2u 0 0.201u {vdd} {tdown} {vdd} {tdown + 1n} 0
+ {tdown + 1n + 1u} 0 {tdown + 2n + 1u} {vdd})
ren2p  ensrc2p en2p 1k
xbias2p vdd2p 0 en2p icp2p io2p vmid2p bias
vdd2p  vdd2p 0 {vdd}
xdcp2p icp2p icp2p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtail2p rl2p io2p st2p 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
xcf2p io2p 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1
xrtail2p 0 st2p 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrl2p  rl2p 0 {vrail}
cw_io2p io2p 0 10f

ven3p  ensrc3p 0 pwl(0 0 0.2u 0 0.201u {vdd} {tdown} {vdd} {tdown + 1n} 0
+ {tdown + 1n + 3u} 0 {tdown + 2n + 3u} {vdd})
ren3p  ensrc3p en3p 1k
xbias3p vdd3p 0 en3p icp3p io3p vmid3p bias
vdd3p  vdd3p 0 {vdd}
xdcp3p icp3p icp3p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtail3p rl3p io3p st3p 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
xcf3p io3p 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1
xrtail3p 0 st3p 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrl3p  rl3p 0 {vrail}
cw_io3p io3p 0 10f

* -----------------------------------------------------------------------------
* Zero start with the supply at full, en held low for 0.2 and 1 us
* -----------------------------------------------------------------------------
* Every node of these copies is held at zero in the operating point, which is
* the state of a cell whose vdda comes up before the logic drives en.
vdd1z  vdd1z 0 {vdd}
ven1z  ensrc1z 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren1z  ensrc1z en1z 1k
xbias1z vdd1z 0 en1z icp1z io1z vmid1z bias
vcp1z  icp1z dcp1z 0
xdcp1z dcp1z dcp1z 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtail1z rl1z io1z st1z 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
xcf1z io1z 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1
xrtail1z 0 st1z 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrl1z  rl1z 0 {vrail}
cw_io1z io1z 0 10f
cw_vm1z vmid1z 0 10f
.ic v(xbias1z.pg)=0 v(xbias1z.ng)=0 v(xbias1z.n_rs)=0 v(xbias1z.n_su)=0
+ v(xbias1z.cy)=0 v(xbias1z.cx)=0 v(xbias1z.pc)=0 v(xbias1z.n_suc)=0
+ v(xbias1z.nr)=0 v(xbias1z.n_rr)=0 v(xbias1z.n_rf1)=0 v(xbias1z.n_rf2)=0
+ v(xbias1z.n_byp)=0 v(xbias1z.n_tm)=0 v(xbias1z.n_tb)=0 v(xbias1z.n_off)=0
+ v(xbias1z.n_a)=0 v(xbias1z.n_m)=0 v(xbias1z.n_b)=0 v(en1z)=0 v(icp1z)=0
+ v(io1z)=0 v(vmid1z)=0 v(st1z)=0

vdd2z  vdd2z 0 {vdd}
ven2z  ensrc2z 0 pwl(0 0 1u 0 1.001u {vdd})
ren2z  ensrc2z en2z 1k
xbias2z vdd2z 0 en2z icp2z io2z vmid2z bias
vcp2z  icp2z dcp2z 0
xdcp2z dcp2z dcp2z 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtail2z rl2z io2z st2z 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
xcf2z io2z 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1
xrtail2z 0 st2z 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrl2z  rl2z 0 {vrail}
cw_io2z io2z 0 10f
cw_vm2z vmid2z 0 10f
.ic v(xbias2z.pg)=0 v(xbias2z.ng)=0 v(xbias2z.n_rs)=0 v(xbias2z.n_su)=0
+ v(xbias2z.cy)=0 v(xbias2z.cx)=0 v(xbias2z.pc)=0 v(xbias2z.n_suc)=0
+ v(xbias2z.nr)=0 v(xbias2z.n_rr)=0 v(xbias2z.n_rf1)=0 v(xbias2z.n_rf2)=0
+ v(xbias2z.n_byp)=0 v(xbias2z.n_tm)=0 v(xbias2z.n_tb)=0 v(xbias2z.n_off)=0
+ v(xbias2z.n_a)=0 v(xbias2z.n_m)=0 v(xbias2z.n_b)=0 v(en2z)=0 v(icp2z)=0
+ v(io2z)=0 v(vmid2z)=0 v(st2z)=0

* -----------------------------------------------------------------------------
* Steady copy for the ground difference and the tail current noise
* -----------------------------------------------------------------------------
* The cell's vss carries the AC source, while its tail copy and the rest of
* the bench stay on the ring's ground (node 0). hsense only reads the tail
* current for the noise analysis.
vddg  vddg 0 {vdd}
vgnd  gndg 0 dc 0 ac 1
reng  vddg eng 1k
xbiasg vddg gndg eng icpg iog vmidg bias
xdcpg icpg icpg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtailg rlg iog stg 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
xcfg iog 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1
xrtailg 0 stg 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrlg  rlg 0 {vrail}
cw_iog iog 0 10f
hsense nsense 0 vrlg 1

* -----------------------------------------------------------------------------
* Disabled
* -----------------------------------------------------------------------------
vddc  vddc 0 {vdd}
xbiasc vddc 0 0 icpc ioc vmidc bias
xdcpc icpc icpc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtailc rlc ioc stc 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
xcfc ioc 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1
xrtailc 0 stc 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrlc  rlc 0 {vrail}

* -----------------------------------------------------------------------------
* Supply ramps of 1 ns, 1 us and tramp, en tied to the supply
* -----------------------------------------------------------------------------
vdd1  vdd1 0 pwl(0 0 1n {vdd})
ren1  vdd1 en1 1k
xbias1 vdd1 0 en1 icp1 io1 vmid1 bias
vcp1  icp1 dcp1 0
xdcp1 dcp1 dcp1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtail1 rl1 io1 st1 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
xcf1 io1 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1
xrtail1 0 st1 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrl1  rl1 0 {vrail}

vdd2  vdd2 0 pwl(0 0 1u {vdd})
ren2  vdd2 en2 1k
xbias2 vdd2 0 en2 icp2 io2 vmid2 bias
vcp2  icp2 dcp2 0
xdcp2 dcp2 dcp2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtail2 rl2 io2 st2 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
xcf2 io2 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1
xrtail2 0 st2 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrl2  rl2 0 {vrail}

vdd3  vdd3 0 pwl(0 0 {tramp} {vdd})
ren3  vdd3 en3 1k
xbias3 vdd3 0 en3 icp3 io3 vmid3 bias
vcp3  icp3 dcp3 0
xdcp3 dcp3 dcp3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtail3 rl3 io3 st3 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
xcf3 io3 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1
xrtail3 0 st3 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrl3  rl3 0 {vrail}

vpend pend 0 {tramp + tsettle}
vpread pread 0 {tdown + 2n + tafter}

.control
op
let tend = v(pend)
let trep = v(pread)
setplot const
let tstop = op1.tend
let tread = tstop - 1u
let trep1 = op1.trep + 0.3u
let trep2 = op1.trep + 1u
let trep3 = op1.trep + 3u
let itail_g = op1.i(vrlg)
let a = -1e6*itail_g/25
echo steady copy i_osc_ua $&a

* tail current ripple per mV of ground difference at 50 MHz
ac lin 1 50meg 50meg
let ripple_g = 100*1e-3*abs(i(vrlg))/abs(const.itail_g)
let ripple_g = mean(ripple_g)
set ground_ripple = $&ripple_g

* tail current noise from 10 kHz to 25 MHz, relative to the tail current
noise v(nsense) vgnd dec 20 10k 25meg
setplot noise2
let noise_g = 1e6*onoise_total/abs(const.itail_g)
set tail_noise = $&noise_g
setplot const

* -----------------------------------------------------------------------------
* en step and supply ramps in one transient
* -----------------------------------------------------------------------------
tran 2n $&tstop 0 30n
meas tran iosca avg i(vrla) from=$&tread to=$&tstop
meas tran icpa  avg i(vcpa) from=$&tread to=$&tstop
meas tran vmida avg v(vmida) from=$&tread to=$&tstop
meas tran idda  avg i(vdda) from=$&tread to=$&tstop
meas tran iddc  avg i(vddc) from=$&tread to=$&tstop
let iosc_final = -1e6*iosca/25
let icp_final  = 1e6*icpa
let vmid_v     = vmida
let idd_ua     = -1e6*idda
let idd_off_ua = -1e6*iddc
let iosc_th = 0.9*iosca
let icp_th  = 0.9*icpa
meas tran t_iosc when i(vrla)=$&iosc_th fall=1
meas tran t_icp  when i(vcpa)=$&icp_th rise=1
let startup_iosc_us = t_iosc*1e6 - 0.201
let iosc_lo = 0.99*iosca
let iosc_hi = 1.01*iosca
let t_lo = 0
let t_hi = 0
meas tran t_lo when i(vrla)=$&iosc_lo cross=last
meas tran t_hi when i(vrla)=$&iosc_hi cross=last
let settle_iosc_us = t_iosc*1e6 - 0.201
if t_lo*1e6 - 0.201 > settle_iosc_us
  let settle_iosc_us = t_lo*1e6 - 0.201
end
if t_hi*1e6 - 0.201 > settle_iosc_us
  let settle_iosc_us = t_hi*1e6 - 0.201
end
let startup_icp_us  = t_icp*1e6 - 0.201
meas tran iosc1 avg i(vrl1) from=$&tread to=$&tstop
meas tran iosc2 avg i(vrl2) from=$&tread to=$&tstop
meas tran iosc3 avg i(vrl3) from=$&tread to=$&tstop
meas tran icp1  avg i(vcp1) from=$&tread to=$&tstop
meas tran icp2  avg i(vcp2) from=$&tread to=$&tstop
meas tran icp3  avg i(vcp3) from=$&tread to=$&tstop
let ramp_iosc = vector(3)
let ramp_iosc[0] = -1e6*iosc1/25
let ramp_iosc[1] = -1e6*iosc2/25
let ramp_iosc[2] = -1e6*iosc3/25
let ramp_icp = vector(3)
let ramp_icp[0] = 1e6*icp1
let ramp_icp[1] = 1e6*icp2
let ramp_icp[2] = 1e6*icp3
let iout_min_ua = iosc_final
let iout_max_ua = iosc_final
let index = 0
while index < 3
  let a = ramp_iosc[index]
  let b = ramp_icp[index]
  echo ramp $&index i_osc_ua $&a i_cp_ua $&b
  if a < iout_min_ua
    let iout_min_ua = a
  end
  if b < iout_min_ua
    let iout_min_ua = b
  end
  if a > iout_max_ua
    let iout_max_ua = a
  end
  if b > iout_max_ua
    let iout_max_ua = b
  end
  let index = index + 1
end
if icp_final < iout_min_ua
  let iout_min_ua = icp_final
end
if icp_final > iout_max_ua
  let iout_max_ua = icp_final
end

* tail current 0.6 us after each en rise, against the settled copy
meas tran irep1 find i(vrl1p) at=$&trep1
meas tran irep2 find i(vrl2p) at=$&trep2
meas tran irep3 find i(vrl3p) at=$&trep3
let rep_err = vector(3)
let rep_err[0] = 100*abs(irep1/iosca - 1)
let rep_err[1] = 100*abs(irep2/iosca - 1)
let rep_err[2] = 100*abs(irep3/iosca - 1)
let rep_low = vector(3)
let rep_low[0] = 0.3
let rep_low[1] = 1
let rep_low[2] = 3
let repower_error_pct = 0
let index = 0
while index < 3
  let a = rep_low[index]
  let b = rep_err[index]
  echo repower low_us $&a error_pct $&b
  if b > repower_error_pct
    let repower_error_pct = b
  end
  let index = index + 1
end

* settled currents after a zero start, against the en-step copy
meas tran iosc1z avg i(vrl1z) from=$&tread to=$&tstop
meas tran iosc2z avg i(vrl2z) from=$&tread to=$&tstop
meas tran icp1z  avg i(vcp1z) from=$&tread to=$&tstop
meas tran icp2z  avg i(vcp2z) from=$&tread to=$&tstop
let zero_err = vector(4)
let zero_err[0] = 100*abs(iosc1z/iosca - 1)
let zero_err[1] = 100*abs(icp1z/icpa - 1)
let zero_err[2] = 100*abs(iosc2z/iosca - 1)
let zero_err[3] = 100*abs(icp2z/icpa - 1)
let zero_start_error_pct = 0
let index = 0
while index < 4
  let b = zero_err[index]
  if b > zero_start_error_pct
    let zero_start_error_pct = b
  end
  let index = index + 1
end
let a = -1e6*iosc1z/25
let b = 1e6*icp1z
echo zero en_low_us 0.2 i_osc_ua $&a i_cp_ua $&b
let a = -1e6*iosc2z/25
let b = 1e6*icp2z
echo zero en_low_us 1 i_osc_ua $&a i_cp_ua $&b

* start-up after a zero start, from each en edge
let iosc1z_th = 0.9*iosc1z
let iosc2z_th = 0.9*iosc2z
meas tran t_1z when i(vrl1z)=$&iosc1z_th fall=1 td=0.2u
meas tran t_2z when i(vrl2z)=$&iosc2z_th fall=1 td=1u
let zero_startup_us = t_1z*1e6 - 0.201
if t_2z*1e6 - 1.001 > zero_startup_us
  let zero_startup_us = t_2z*1e6 - 1.001
end

echo i_cp_ua = $&icp_final
echo i_osc_ua = $&iosc_final
echo vmid_v = $&vmid_v
echo idd_ua = $&idd_ua
echo idd_off_ua = $&idd_off_ua
echo startup_iosc_us = $&startup_iosc_us
echo startup_icp_us = $&startup_icp_us
echo settle_iosc_us = $&settle_iosc_us
echo iout_min_ua = $&iout_min_ua
echo iout_max_ua = $&iout_max_ua
echo repower_error_pct = $&repower_error_pct
echo zero_start_error_pct = $&zero_start_error_pct
echo zero_startup_us = $&zero_startup_us
echo ground_ripple_pct_mv = $ground_ripple
echo tail_noise_ppm = $tail_noise
wrdata bias_startup i(vrla) i(vcpa) v(vmida) v(ioa) v(ena)
.endc
.end
