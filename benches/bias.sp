bias bench: output currents, vmid, start-up after en and after supply ramps
* =============================================================================
* bias.sp              bias outputs, start-up and ramp recovery
* =============================================================================
* i_osc is the filtered gate of the ring tail, so each copy of the cell drives
* a copy of the ring's fixed tail held at the rail level. The tail current is
* given per finger (25 fingers), which is the cell's 10 uA output.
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
xrtail3p 0 st3p 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrl3p  rl3p 0 {vrail}
cw_io3p io3p 0 10f

* -----------------------------------------------------------------------------
* Disabled
* -----------------------------------------------------------------------------
vddc  vddc 0 {vdd}
xbiasc vddc 0 0 icpc ioc vmidc bias
xdcpc icpc icpc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtailc rlc ioc stc 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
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
xrtail1 0 st1 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrl1  rl1 0 {vrail}

vdd2  vdd2 0 pwl(0 0 1u {vdd})
ren2  vdd2 en2 1k
xbias2 vdd2 0 en2 icp2 io2 vmid2 bias
vcp2  icp2 dcp2 0
xdcp2 dcp2 dcp2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtail2 rl2 io2 st2 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
xrtail2 0 st2 0 sky130_fd_pr__res_high_po W=2.0 L=3.87
vrl2  rl2 0 {vrail}

vdd3  vdd3 0 pwl(0 0 {tramp} {vdd})
ren3  vdd3 en3 1k
xbias3 vdd3 0 en3 icp3 io3 vmid3 bias
vcp3  icp3 dcp3 0
xdcp3 dcp3 dcp3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtail3 rl3 io3 st3 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=75 nf=25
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

* -----------------------------------------------------------------------------
* en step and supply ramps in one transient
* -----------------------------------------------------------------------------
tran 2n $&tstop 0 20n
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
wrdata bias_startup i(vrla) i(vcpa) v(vmida) v(ioa) v(ena)
.endc
.end
