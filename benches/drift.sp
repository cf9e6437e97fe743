drift bench: vctl needed at one temperature end, band chosen at the other
* =============================================================================
* drift.sp             band search at one temperature end, lock at the other
* =============================================================================
* The deck sets its own temperatures with option temp, so the corner's own
* temperature is not used.
* tstep is a 36th of band 0's period at vmid, and fguess lies below band 0's
* frequency at vmid, at each corner's two temperature ends. The corner is
* known from vdd.
.param tstep  = {vdd < 1.75 ? 22p : vdd > 1.85 ? 15p : 18p}
.param fguess = {vdd < 1.75 ? 900meg : vdd > 1.85 ? 1350meg : 1100meg}
.param tfirst = 40n
.param tband  = 3n
.param tset   = 15n
.param nper   = 6
.param tcold  = -40
.param thot   = 125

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

* timing and temperatures handed to the control section
vpstep  pstep  0 {tstep}
vpguess pguess 0 {fguess/1e9}
vpfirst pfirst 0 {tfirst}
vpband  pband  0 {tband}
vpset   pset   0 {tset}
vpnper  pnper  0 {nper}
vpcold  pcold  0 {tcold}
vphot   phot   0 {thot}

* -----------------------------------------------------------------------------
* vctl and band code, written by the control section for each run
* -----------------------------------------------------------------------------
vvctl vctlsrc 0 pwl(0 0.45 1 0.45)
rvctl vctlsrc vctl 1k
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
let onper  = v(pnper)
let oguess = v(pguess)
let ocold  = v(pcold)
let ohot   = v(phot)
setplot const
let vsup   = op1.supply
let tstep  = op1.ostep
let tfirst = op1.ofirst
let tband  = op1.oband
let tset   = op1.oset
let nper   = op1.onper
let fguess = 1e9*op1.oguess
let temps  = vector(2)
let temps[0] = op1.ocold
let temps[1] = op1.ohot
let targets = vector(3)*100 + 800
let fsearch = vector(16)
let chosen  = vector(3)
let flock   = vector(15)
let fpoint  = vector(5)
let vpoint  = vector(5)*0.2 + 0.45
let vctl_min_v = 10
let vctl_max_v = -10
let drift_max_pct = 0
let rise_end = nper + 1
let wband  = vector(16)
let wvctl  = vector(16)
let wread  = vector(16)
let wend   = vector(16)
let pvctl  = vector(64)
let pb0    = vector(64)
let pb1    = vector(64)
let pb2    = vector(64)
let pb3    = vector(64)

let direction = 0
while direction < 2
  let tsearch = temps[direction]
  let tlock = temps[1 - direction]

* -----------------------------------------------------------------------------
* Search side: every band at vmid, stepped in one transient
* -----------------------------------------------------------------------------
* Each window holds nper + 1.5 periods of an estimate that puts band 0 at
* fguess and each later band 9 % slower.
  option temp = $&tsearch
  op
  let vm = v(vmid)
  set vmset = "$&vm"
  destroy all
  let vbase = $vmset
  let nwin = 16
  let tgrid = tstep
  let tnow = 0
  let k = 0
  while k < nwin
    let wband[k] = k
    let wvctl[k] = vbase
    let wread[k] = tnow + tband
    if k = 0
      let wread[k] = tfirst
    end
    let wend[k] = wread[k] + (nper + 1.5)*(1 + 0.09*k)/fguess
    let tnow = wend[k]
    let k = k + 1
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
        if wvctl[k] = wvctl[k - 1]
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
    let pvctl[2*j + 1] = wvctl[m]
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
  while j < 32
    let pvctl[2*j] = 1 + j
    let pvctl[2*j + 1] = pvctl[2*j - 1]
    let pb0[2*j] = 1 + j
    let pb0[2*j + 1] = pb0[2*j - 1]
    let pb1[2*j] = 1 + j
    let pb1[2*j + 1] = pb1[2*j - 1]
    let pb2[2*j] = 1 + j
    let pb2[2*j + 1] = pb2[2*j - 1]
    let pb3[2*j] = 1 + j
    let pb3[2*j + 1] = pb3[2*j - 1]
    let j = j + 1
  end
  alter @vvctl[pwl] = pvctl
  alter @vb0[pwl] = pb0
  alter @vb1[pwl] = pb1
  alter @vb2[pwl] = pb2
  alter @vb3[pwl] = pb3
* The bands slow down in order, so once two bands have read below the lowest
* target no later band can be the nearest to any target. The run halts at the
* end of each window and stops there, and a band not read keeps 0 MHz.
  let tstop = wend[nwin - 1]
  let band = 0
  while band < 16
    let fsearch[band] = 0
    let band = band + 1
  end
  let k = 0
  while k < nwin - 1
    let t = wend[k]
    stop when time = $&t
    let k = k + 1
  end
  tran $&tgrid $&tstop 0 $&tgrid

  let below = 0
  let band = 0
  while band < 16
    let tread = wread[band]
    let tcycle = 0
    meas tran tcycle trig v(osc) val=0.9 td=$&tread rise=1 targ v(osc) val=0.9 td=$&tread rise=$&rise_end
    let fsearch[band] = nper/tcycle/1e6
    if fsearch[band] < targets[0]
      let below = below + 1
    end
    if below > 1
      break
    end
    if band < 15
      resume
    end
    let band = band + 1
  end
  delete all
  destroy all

  let target = 0
  while target < 3
    let best = 0
    let band = 1
    while band < 16
      if abs(fsearch[band] - targets[target]) < abs(fsearch[best] - targets[target])
        let best = band
      end
      let band = band + 1
    end
    let chosen[target] = best
    let target = target + 1
  end

* -----------------------------------------------------------------------------
* Lock side: the chosen bands over the window, in one transient
* -----------------------------------------------------------------------------
* vctl takes its five points in turn and the three bands are stepped at each,
* in alternate directions, so a band switch waits only tband and a vctl step
* tset. Each window holds nper + 1.5 periods of the band's search frequency
* less 20 %, which covers 0.45 V and the temperature drift, raised by 20 % a
* volt above 0.45 V. The time step is a 36th of the fastest band's search
* frequency plus 30 %.
  option temp = $&tlock
  let nwin = 15
  let ffast = fsearch[chosen[0]]
  let target = 1
  while target < 3
    if fsearch[chosen[target]] > ffast
      let ffast = fsearch[chosen[target]]
    end
    let target = target + 1
  end
  let tgrid = 1/(36*1.05*1.3e6*ffast)
  if tgrid > 2*tstep
    let tgrid = 2*tstep
  end
  let tnow = 0
  let k = 0
  let point = 0
  while point < 5
    let index = 0
    while index < 3
      let target = index
      if point - 2*floor(point/2) > 0.5
        let target = 2 - index
      end
      let band = chosen[target]
      let wband[k] = band
      let wvctl[k] = vpoint[point]
      let wread[k] = tnow + tband
      if index = 0
        let wread[k] = tnow + tset
      end
      if k = 0
        let wread[k] = tfirst
      end
      let wend[k] = wread[k] + (nper + 1.5)*1.25e-6/(fsearch[band]*(1 + 0.2*(vpoint[point] - 0.45)))
      let tnow = wend[k]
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
        if wvctl[k] = wvctl[k - 1]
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
    let pvctl[2*j + 1] = wvctl[m]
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
  while j < 32
    let pvctl[2*j] = 1 + j
    let pvctl[2*j + 1] = pvctl[2*j - 1]
    let pb0[2*j] = 1 + j
    let pb0[2*j + 1] = pb0[2*j - 1]
    let pb1[2*j] = 1 + j
    let pb1[2*j + 1] = pb1[2*j - 1]
    let pb2[2*j] = 1 + j
    let pb2[2*j + 1] = pb2[2*j - 1]
    let pb3[2*j] = 1 + j
    let pb3[2*j + 1] = pb3[2*j - 1]
    let j = j + 1
  end
  alter @vvctl[pwl] = pvctl
  alter @vb0[pwl] = pb0
  alter @vb1[pwl] = pb1
  alter @vb2[pwl] = pb2
  alter @vb3[pwl] = pb3
  let tstop = wend[nwin - 1]
  tran $&tgrid $&tstop 0 $&tgrid

  let k = 0
  let point = 0
  while point < 5
    let index = 0
    while index < 3
      let target = index
      if point - 2*floor(point/2) > 0.5
        let target = 2 - index
      end
      let tread = wread[k]
      let tcycle = 0
      meas tran tcycle trig v(osc) val=0.9 td=$&tread rise=1 targ v(osc) val=0.9 td=$&tread rise=$&rise_end
      let flock[5*target + point] = nper/tcycle/1e6
      let k = k + 1
      let index = index + 1
    end
    let point = point + 1
  end
  destroy all

  let target = 0
  while target < 3
    let band = chosen[target]
    let point = 0
    while point < 5
      let fpoint[point] = flock[5*target + point]
      let point = point + 1
    end

*   vctl where the chosen band meets the target, extrapolated past the ends
    let ftarget = targets[target]
    let segment = 0
    while segment < 3
      if ftarget > fpoint[segment + 1]
        let segment = segment + 1
      else
        break
      end
    end
    let slope = (fpoint[segment + 1] - fpoint[segment])/0.2
    let vneed = vpoint[segment] + (ftarget - fpoint[segment])/slope

*   fixed-code drift at the search side's vmid
    let segment = floor((vbase - 0.45)/0.2)
    if segment < 0
      let segment = 0
    end
    if segment > 3
      let segment = 3
    end
    let fat = fpoint[segment] + (vbase - vpoint[segment])*(fpoint[segment + 1] - fpoint[segment])/0.2
    let drift = 100*(fat - fsearch[band])/fsearch[band]

    if vneed < vctl_min_v
      let vctl_min_v = vneed
    end
    if vneed > vctl_max_v
      let vctl_max_v = vneed
    end
    if abs(drift) > drift_max_pct
      let drift_max_pct = abs(drift)
    end
    let fs = fsearch[band]
    echo search $&tsearch lock $&tlock target $&ftarget band $&band f_search $&fs vmid $&vbase f_lock $&fpoint vctl $&vneed drift_pct $&drift
    let target = target + 1
  end
  let direction = direction + 1
end

echo vctl_min_v = $&vctl_min_v
echo vctl_max_v = $&vctl_max_v
echo drift_max_pct = $&drift_max_pct
.endc
.end
