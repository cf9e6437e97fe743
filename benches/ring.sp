ring bench: band table and oscillator gain, ring fed by the bias cell
* =============================================================================
* ring.sp              band table and oscillator gain from the bias cell
* =============================================================================
* tstep is a 36th of band 0's fastest period, and fguess lies below band 0's
* slowest frequency, at each corner's two temperature ends. The corner is
* known from vdd.
.param tstep  = {vdd < 1.75 ? 22p : vdd > 1.85 ? 15p : 18p}
.param fguess = {vdd < 1.75 ? 850meg : vdd > 1.85 ? 1250meg : 1000meg}
.param tfirst = 40n
.param tband  = 3n
.param tset   = 15n
.param tduty  = 30n
.param nper   = 6
.param group  = 4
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
vpstep  pstep  0 {tstep}
vpguess pguess 0 {fguess/1e9}
vpfirst pfirst 0 {tfirst}
vpband  pband  0 {tband}
vpset   pset   0 {tset}
vpduty  pduty  0 {tduty}
vpnper  pnper  0 {nper}
vpgroup pgroup 0 {group}
vptop   ptop   0 {top}

* -----------------------------------------------------------------------------
* vctl from the filter side, band code from the control section
* -----------------------------------------------------------------------------
* The control section writes the vctl and band schedules of each run.
vvctl vctlsrc 0 pwl(0 0.45 1 0.45)
* vtop lifts vctl to vdd in the fastest-clock run only
vtop  vtopsrc vctlsrc 0
rvctl vtopsrc vctl 1k
vb0   b0 0 pwl(0 0 1 0)
vb1   b1 0 pwl(0 0 1 0)
vb2   b2 0 pwl(0 0 1 0)
vb3   b3 0 pwl(0 0 1 0)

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

.options klu

.control
op
let supply = v(vdda)
let ostep  = v(pstep)
let ofirst = v(pfirst)
let oband  = v(pband)
let oset   = v(pset)
let osettle = v(pduty)
let onper  = v(pnper)
let ogroup = v(pgroup)
let otop   = v(ptop)
let oguess = v(pguess)
setplot const
let vsup   = op1.supply
let tstep  = op1.ostep
let tfirst = op1.ofirst
let tband  = op1.oband
let tset   = op1.oset
let tduty  = op1.osettle
let nper   = op1.onper
let group  = op1.ogroup
let top    = op1.otop
let freq   = vector(80)
let iring  = vector(16)
let oduty  = vector(16)
let vpoint = vector(5)*0.2 + 0.45
let f_top_mhz = 0
let osc_duty_top_pct = 0
let vhalf  = vsup/2
let tgrid  = tstep
let pguess = 1e-9/op1.oguess
let rise_end = nper + 1

* -----------------------------------------------------------------------------
* One transient a group of bands, band and vctl stepped inside it
* -----------------------------------------------------------------------------
* Each group starts from the operating point and is read from tfirst on. In
* it vctl takes its five points in turn and the group's bands are stepped at
* each, in alternate directions, so a band switch waits only tband and a vctl
* step tset. Each window holds nper + 1.5 periods of an estimate made from
* the bands already read, and at 0.85 V it lasts at least tduty, so that the
* duty servo has settled before the duty is read over its last three periods.
let nwin   = 5*group
let wband  = vector(nwin)
let wpoint = vector(nwin)
let wread  = vector(nwin)
let wend   = vector(nwin)
let npts   = 4*nwin
let pvctl  = vector(npts)
let pb0    = vector(npts)
let pb1    = vector(npts)
let pb2    = vector(npts)
let pb3    = vector(npts)
let pest   = vector(5)
let pslope = vector(5)
let first = 0
while first < 16
  let last = first + group - 1

* window schedule
  let k = 0
  let tnow = 0
  let point = 0
  while point < 5
    let index = 0
    while index < group
      let down = point - 2*floor(point/2)
      let band = first + index
      if down > 0.5
        let band = last - index
      end
      let tread = tnow + tband
      if index = 0
        let tread = tnow + tset
      end
      if k = 0
        let tread = tfirst
      end
      let pb = pguess*(1 + 0.1*(band - first))
      if first > 0
        let pb = 1.08*(pest[point] + (band - first + 1)*pslope[point])
      end
      let tend = tread + (nper + 1.5)*pb
      if point = 2
        if tend < tread + tduty
          let tend = tread + tduty
        end
      end
      let wband[k] = band
      let wpoint[k] = point
      let wread[k] = tread
      let wend[k] = tend
      let tnow = tend
      let k = k + 1
      let index = index + 1
    end
    let point = point + 1
  end

* vctl and band code as piecewise-linear sources, 1 ns vctl ramps and 100 ps
* band edges at each window end
  let j = 0
  while j < 2*nwin
    let k = floor((j + 1)/2)
    let m = 0
    let tp = 0
    if j > 0
      let m = k
      let tp = wend[k - 1] + 1e-9
      if k = nwin
        let m = nwin - 1
        let tp = 1
      else
        if wpoint[k] = wpoint[k - 1]
          let tp = wend[k - 1] + 1e-10
        end
        if j - 2*floor(j/2) > 0.5
          let m = k - 1
          let tp = wend[k - 1]
        end
      end
    end
    let bandm = wband[m]
    let pvctl[2*j] = tp
    let pvctl[2*j + 1] = 0.45 + 0.2*wpoint[m]
    let pb0[2*j] = tp
    let pb0[2*j + 1] = vsup*(bandm - 2*floor(bandm/2))
    let pb1[2*j] = tp
    let pb1[2*j + 1] = vsup*(floor(bandm/2) - 2*floor(bandm/4))
    let pb2[2*j] = tp
    let pb2[2*j + 1] = vsup*(floor(bandm/4) - 2*floor(bandm/8))
    let pb3[2*j] = tp
    let pb3[2*j + 1] = vsup*floor(bandm/8)
    let j = j + 1
  end
  alter @vvctl[pwl] = pvctl
  alter @vb0[pwl] = pb0
  alter @vb1[pwl] = pb1
  alter @vb2[pwl] = pb2
  alter @vb3[pwl] = pb3

  let tstop = wend[nwin - 1]
  tran $&tgrid $&tstop 0 $&tgrid

* periods, and current and duty at 0.85 V
  let k = 0
  while k < nwin
    let band = wband[k]
    let point = wpoint[k]
    let tread = wread[k]
    let tend = wend[k]
    let tcycle = 0
    meas tran tcycle trig v(osc) val=0.9 td=$&tread rise=1 targ v(osc) val=0.9 td=$&tread rise=$&rise_end
    let freq[5*band + point] = nper/tcycle/1e6
    if point = 2
      meas tran iavg avg i(vddo) from=$&tread to=$&tend
      let period = tcycle/nper
      let tlate = tend - 3*period
      meas tran osc_rise when v(osc)=$&vhalf rise=1 td=$&tlate
      meas tran osc_fall when v(osc)=$&vhalf fall=1 td=osc_rise
      let iring[band] = -1e6*iavg
      let oduty[band] = 100*(osc_fall - osc_rise)/period
    end
    let k = k + 1
  end
  let b = first
  while b <= last
    let f0 = freq[5*b]
    let f1 = freq[5*b + 1]
    let f2 = freq[5*b + 2]
    let f3 = freq[5*b + 3]
    let f4 = freq[5*b + 4]
    echo band $&b f_mhz $&f0 $&f1 $&f2 $&f3 $&f4
    let b = b + 1
  end

* The next group is slower. Its periods are extrapolated from this group's
* last band and mean step, and its time step is a 36th of this group's
* slowest band at its fastest point.
  let point = 0
  while point < 5
    let pest[point] = 1e-6/freq[5*last + point]
    let pslope[point] = (pest[point] - 1e-6/freq[5*first + point])/(group - 1)
    let point = point + 1
  end
  let fnext = freq[5*last + 4]
  let tgrid = 1e-6/(36*1.05*fnext)
  if tgrid > 2*tstep
    let tgrid = 2*tstep
  end
  destroy all
  let first = first + group
end

* -----------------------------------------------------------------------------
* Fastest clock, band 0 with vctl at vdd
* -----------------------------------------------------------------------------
* Run with --at top=1 only, to keep the sign-off runs short.
if top > 0.5
  alter @vvctl[pwl] = [ 0 0.45 1 0.45 ]
  alter @vb0[pwl] = [ 0 0 1 0 ]
  alter @vb1[pwl] = [ 0 0 1 0 ]
  alter @vb2[pwl] = [ 0 0 1 0 ]
  alter @vb3[pwl] = [ 0 0 1 0 ]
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
