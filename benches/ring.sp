ring bench: band table and oscillator gain, ring fed by the bias cell
* =============================================================================
* ring.sp              band table and oscillator gain from the bias cell
* =============================================================================
.param tstep  = 16p
.param tfirst = 40n
.param twin   = 23n
.param tset   = 15n
.param thold  = {twin + tset}
.param top    = 0

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddo  vddo 0 {vdd}
vddt  vddt 0 {vdd}
ven   ensrc 0 {vdd}
ren   ensrc en 1k
xbias vdda 0 en icp iosc vmid bias
xdcp  icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
cw_iosc iosc 0 10f
cw_vmid vmid 0 10f

* timing parameters handed to the control section
vpstep pstep 0 {tstep}
vpfirst pfirst 0 {tfirst}
vpwin  pwin  0 {twin}
vpset  pset  0 {tset}
vptop  ptop  0 {top}

* -----------------------------------------------------------------------------
* vctl in five steps from the filter side, band code from static sources
* -----------------------------------------------------------------------------
vvctl vctlsrc 0 pwl(0 0.45
+ {tfirst + twin} 0.45 {tfirst + twin + 1n} 0.65
+ {tfirst + twin + thold} 0.65 {tfirst + twin + thold + 1n} 0.85
+ {tfirst + twin + 2*thold} 0.85 {tfirst + twin + 2*thold + 1n} 1.05
+ {tfirst + twin + 3*thold} 1.05 {tfirst + twin + 3*thold + 1n} 1.25)
* vtop lifts vctl to vdd in the fastest-clock run only
vtop  vtopsrc vctlsrc 0
rvctl vtopsrc vctl 1k
vb0   b0 0 0
vb1   b1 0 0
vb2   b2 0 0
vb3   b3 0 0

* -----------------------------------------------------------------------------
* Oscillator with its dtrim load at code 32
* -----------------------------------------------------------------------------
xring vddo 0 vctl iosc b0 b1 b2 b3 osc ring
xtrim vddt 0 osc tlow tlow tlow tlow tlow thigh clk clkb dtrim
vtlow  tlow  0 0
vthigh thigh 0 {vdd}
cw_osc osc  0 5f
cclk   clk  0 20f
cclkb  clkb 0 20f

.control
op
let supply = v(vdda)
let ostep  = v(pstep)
let ofirst = v(pfirst)
let owin   = v(pwin)
let oset   = v(pset)
let otop   = v(ptop)
setplot const
let vsup   = op1.supply
let tstep  = op1.ostep
let tfirst = op1.ofirst
let twin   = op1.owin
let tset   = op1.oset
let top    = op1.otop
let freq   = vector(80)
let iring  = vector(16)
let oduty  = vector(16)
let f_top_mhz = 0
let osc_duty_top_pct = 0
let t0     = tfirst
let tw     = twin + tset
let tband  = tstep
let vhalf  = vsup/2

* -----------------------------------------------------------------------------
* One transient a band, vctl stepped inside it
* -----------------------------------------------------------------------------
let band = 0
while band < 16
  alterparam twin = $&twin
  reset
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  alter vb0 dc = $&bit0 * $&vsup
  alter vb1 dc = $&bit1 * $&vsup
  alter vb2 dc = $&bit2 * $&vsup
  alter vb3 dc = $&bit3 * $&vsup
  let tw = twin + tset
  let tstop = t0 + 5*twin + 4*tset
  tran $&tband $&tstop 0 $&tband
  let point = 0
  while point < 5
    let tstart = t0 + point*tw
    let tcycle = 0
    meas tran tcycle trig v(osc) val=0.9 td=$&tstart rise=1 targ v(osc) val=0.9 td=$&tstart rise=9
    let freq[5*band + point] = 8/tcycle/1e6
    let point = point + 1
  end
  let tmid = t0 + 2*tw
  let tend = tmid + twin
  meas tran iavg avg i(vddo) from=$&tmid to=$&tend
* The duty is read over the last periods of the 0.85 V window, so that the
* output's duty servo has settled from the step.
  let period = 1e-6/freq[5*band + 2]
  let tlate = tend - 3*period
  meas tran osc_rise when v(osc)=$&vhalf rise=1 td=$&tlate
  meas tran osc_fall when v(osc)=$&vhalf fall=1 td=osc_rise
  let iring[band] = -1e6*iavg
  let oduty[band] = 100*(osc_fall - osc_rise)/period
  let f0 = freq[5*band]
  let f1 = freq[5*band + 1]
  let f2 = freq[5*band + 2]
  let f3 = freq[5*band + 3]
  let f4 = freq[5*band + 4]
  echo band $&band f_mhz $&f0 $&f1 $&f2 $&f3 $&f4

* The next band is slower, so its step is a 36th of this band's fastest
* period and its window ten of this band's slowest periods, with 12 % spare.
  let tband = 1e-6/(36*1.05*f4)
  if tband > 2*tstep
    let tband = 2*tstep
  end
  let twin = 1e-6*10/(0.88*f0)
  destroy all
  let band = band + 1
end

* -----------------------------------------------------------------------------
* Fastest clock, band 0 with vctl at vdd
* -----------------------------------------------------------------------------
* Run with --at top=1 only, to keep the sign-off runs short.
if top > 0.5
  let twin = 23e-9
  alterparam twin = $&twin
  reset
  alter vb0 dc = 0
  alter vb1 dc = 0
  alter vb2 dc = 0
  alter vb3 dc = 0
  let vraise = vsup - 0.45
  alter vtop dc = $&vraise
  let tstop = tfirst + 12e-9
  let ttop = tstep
  tran $&ttop $&tstop 0 $&ttop
  meas tran tcycle trig v(osc) val=0.9 td=$&tfirst rise=1 targ v(osc) val=0.9 td=$&tfirst rise=9
  let tlate = tstop - 3*tcycle/8
  meas tran top_rise when v(osc)=$&vhalf rise=1 td=$&tlate
  meas tran top_fall when v(osc)=$&vhalf fall=1 td=top_rise
  let f_top_mhz = 8/tcycle/1e6
  let osc_duty_top_pct = 100*(top_fall - top_rise)*8/tcycle
  destroy all
end

* -----------------------------------------------------------------------------
* Window ends and overlap
* -----------------------------------------------------------------------------
* Overlap of bands b and b+1 is the slower band's top (1.25 V) over the
* faster band's bottom (0.45 V), relative to that bottom.
let fmin_mhz = freq[0]
let fmax_mhz = freq[4]
let overlap_pct = 1000
let band = 0
while band < 16
  if freq[5*band] < fmin_mhz
    let fmin_mhz = freq[5*band]
  end
  if freq[5*band + 4] > fmax_mhz
    let fmax_mhz = freq[5*band + 4]
  end
  if band < 15
    let f_lo = freq[5*band]
    let f_hi = freq[5*band + 9]
    let gap = 100*(f_hi - f_lo)/f_lo
    if gap < overlap_pct
      let overlap_pct = gap
    end
  end
  let band = band + 1
end

* -----------------------------------------------------------------------------
* Local gain over each 0.2 V segment
* -----------------------------------------------------------------------------
let kvco_min_pct_per_v = 1000
let kvco_max_pct_per_v = 0
let index = 0
while index < 80
  if index - 5*floor(index/5) < 4
    let fa = freq[index]
    let fb = freq[index + 1]
    let gain = 100*(fb - fa)/0.2/(0.5*(fa + fb))
    if gain < kvco_min_pct_per_v
      let kvco_min_pct_per_v = gain
    end
    if gain > kvco_max_pct_per_v
      let kvco_max_pct_per_v = gain
    end
  end
  let index = index + 1
end
let kvco_spread = kvco_max_pct_per_v/kvco_min_pct_per_v

* -----------------------------------------------------------------------------
* Bands nearest 800 and 1000 MHz at 0.85 V
* -----------------------------------------------------------------------------
let band_800 = 0
let band_1000 = 0
let band = 0
while band < 16
  let f = freq[5*band + 2]
  let best = freq[5*band_800 + 2]
  if abs(f - 800) < abs(best - 800)
    let band_800 = band
  end
  let best = freq[5*band_1000 + 2]
  if abs(f - 1000) < abs(best - 1000)
    let band_1000 = band
  end
  let band = band + 1
end
let f_800_mhz = freq[5*band_800 + 2]
let f_1000_mhz = freq[5*band_1000 + 2]
let kvco_800_mhz_per_v = (freq[5*band_800 + 3] - freq[5*band_800 + 1])/0.4
let kvco_1000_mhz_per_v = (freq[5*band_1000 + 3] - freq[5*band_1000 + 1])/0.4
let i_ring_ua = iring[band_1000]
let osc_duty_pct = oduty[band_1000]
let osc_duty_800_pct = oduty[band_800]

* Widest duty error at 0.85 V
let osc_duty_error_pct = 0
let band = 0
while band < 16
  let error = abs(oduty[band] - 50)
  if error > osc_duty_error_pct
    let osc_duty_error_pct = error
  end
  let band = band + 1
end

echo fmin_mhz = $&fmin_mhz
echo fmax_mhz = $&fmax_mhz
echo overlap_pct = $&overlap_pct
echo kvco_min_pct_per_v = $&kvco_min_pct_per_v
echo kvco_max_pct_per_v = $&kvco_max_pct_per_v
echo kvco_spread = $&kvco_spread
echo band_800 = $&band_800
echo f_800_mhz = $&f_800_mhz
echo kvco_800_mhz_per_v = $&kvco_800_mhz_per_v
echo band_1000 = $&band_1000
echo f_1000_mhz = $&f_1000_mhz
echo kvco_1000_mhz_per_v = $&kvco_1000_mhz_per_v
echo i_ring_ua = $&i_ring_ua
echo osc_duty_pct = $&osc_duty_pct
echo osc_duty_800_pct = $&osc_duty_800_pct
echo osc_duty_error_pct = $&osc_duty_error_pct
if top > 0.5
  echo f_top_mhz = $&f_top_mhz
  echo osc_duty_top_pct = $&osc_duty_top_pct
end
.endc
.end
