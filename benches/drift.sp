drift bench: vctl needed at one temperature end, band chosen at the other
* =============================================================================
* drift.sp             band search at one temperature end, lock at the other
* =============================================================================
* The deck sets its own temperatures with option temp, so the corner's own
* temperature is not used.
.param tstep  = 15p
.param tfirst = 40n
.param twin   = 22n
.param tset   = 15n
.param thold  = {twin + tset}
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
vpstep pstep 0 {tstep}
vpfirst pfirst 0 {tfirst}
vpwin  pwin  0 {twin}
vpset  pset  0 {tset}
vpcold pcold 0 {tcold}
vphot  phot  0 {thot}

* -----------------------------------------------------------------------------
* vctl: a static level for the search, plus four 0.2 V steps for the lock side
* -----------------------------------------------------------------------------
vlevel vctlsrc vstep 0.45
vvstep vstep 0 pwl(0 0
+ {tfirst + twin} 0 {tfirst + twin + 200p} 0.2
+ {tfirst + twin + thold} 0.2 {tfirst + twin + thold + 200p} 0.4
+ {tfirst + twin + 2*thold} 0.4 {tfirst + twin + 2*thold + 200p} 0.6
+ {tfirst + twin + 3*thold} 0.6 {tfirst + twin + 3*thold + 200p} 0.8)
rvctl vctlsrc vctl 1k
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
let ocold  = v(pcold)
let ohot   = v(phot)
setplot const
let vsup   = op1.supply
let tstep  = op1.ostep
let tfirst = op1.ofirst
let twin   = op1.owin
let tset   = op1.oset
let temps  = vector(2)
let temps[0] = op1.ocold
let temps[1] = op1.ohot
let targets = vector(3)*100 + 800
let fsearch = vector(16)
let chosen  = vector(3)
let fpoint  = vector(5)
let vpoint  = vector(5)*0.2 + 0.45
let vctl_min_v = 10
let vctl_max_v = -10
let drift_max_pct = 0
let tw = twin + tset

let direction = 0
while direction < 2
  let tsearch = temps[direction]
  let tlock = temps[1 - direction]

* -----------------------------------------------------------------------------
* Search side: every band at vmid
* -----------------------------------------------------------------------------
  option temp = $&tsearch
  op
  let vm = v(vmid)
  set vmset = "$&vm"
  destroy all
  let vbase = $vmset
  alter vlevel dc = $vmset
  let tstop = tfirst + twin
  let band = 0
  while band < 16
    let bit0 = band - 2*floor(band/2)
    let bit1 = floor(band/2) - 2*floor(band/4)
    let bit2 = floor(band/4) - 2*floor(band/8)
    let bit3 = floor(band/8)
    alter vb0 dc = $&bit0 * $&vsup
    alter vb1 dc = $&bit1 * $&vsup
    alter vb2 dc = $&bit2 * $&vsup
    alter vb3 dc = $&bit3 * $&vsup
    tran $&tstep $&tstop 0 $&tstep
    let tcycle = 0
    meas tran tcycle trig v(osc) val=0.9 td=$&tfirst rise=1 targ v(osc) val=0.9 td=$&tfirst rise=9
    let fsearch[band] = 8/tcycle/1e6
    destroy all
    let band = band + 1
  end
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
* Lock side: the chosen band over the window, vctl for the target
* -----------------------------------------------------------------------------
  option temp = $&tlock
  alter vlevel dc = 0.45
  let tstop = tfirst + 5*twin + 4*tset
  let target = 0
  while target < 3
    let band = chosen[target]
    let bit0 = band - 2*floor(band/2)
    let bit1 = floor(band/2) - 2*floor(band/4)
    let bit2 = floor(band/4) - 2*floor(band/8)
    let bit3 = floor(band/8)
    alter vb0 dc = $&bit0 * $&vsup
    alter vb1 dc = $&bit1 * $&vsup
    alter vb2 dc = $&bit2 * $&vsup
    alter vb3 dc = $&bit3 * $&vsup
    tran $&tstep $&tstop 0 $&tstep
    let point = 0
    while point < 5
      let tstart = tfirst + point*tw
      let tcycle = 0
    meas tran tcycle trig v(osc) val=0.9 td=$&tstart rise=1 targ v(osc) val=0.9 td=$&tstart rise=9
      let fpoint[point] = 8/tcycle/1e6
      let point = point + 1
    end
    destroy all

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
