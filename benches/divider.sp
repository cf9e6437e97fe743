divider bench: div2, psel, former and div8 from a clock source
* -----------------------------------------------------------------------------
* divider.sp           phase-switching divider chain at one clock and k
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Case
* -----------------------------------------------------------------------------
.param fosc   = 1000
.param k      = 0
.param nfb    = 8
.param tper   = {1u/fosc}
.param ratio  = {16 + k/2}
.param trst   = 3n
.param tset   = {trst + 2*ratio*tper}
.param tstop  = {tset + (nfb + 1.5)*ratio*tper}

* -----------------------------------------------------------------------------
* Supply, clocks, reset and ratio code
* -----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vclk  clks  0 pulse(0 {vdd} {tper/4} 40p 40p {tper/2 - 40p} {tper})
vclkb clkbs 0 pulse({vdd} 0 {tper/4} 40p 40p {tper/2 - 40p} {tper})
rclk  clks  clk  200
rclkb clkbs clkb 200
vrst  rsts  0 pwl(0 {vdd} {trst} {vdd} {trst + 100p} 0)
rrst  rsts  rst  200
vk0   k0s   0 {vdd*(k - 2*floor(k/2))}
vk1   k1s   0 {vdd*(floor(k/2) - 2*floor(k/4))}
vk2   k2s   0 {vdd*(floor(k/4) - 2*floor(k/8))}
vk3   k3s   0 {vdd*floor(k/8)}
rk0   k0s   k0 1k
rk1   k1s   k1 1k
rk2   k2s   k2 1k
rk3   k3s   k3 1k

* case values for the control section
vper  per   0 {tper}
vkv   kv    0 {k}
vfv   fv    0 {fosc}
vset  set   0 {tset}
vnfb  nfbv  0 {nfb}

* -----------------------------------------------------------------------------
* Chain, wired as at the top level
* -----------------------------------------------------------------------------
xdiv2   vdd 0 clk clkb rst ph0 ph1 ph2 ph3 div2
xpsel   vdd 0 ph0 ph1 ph2 ph3 s0 s1 s2 s3 sel psel
xformer vdd 0 sel q1 q2 fb k0 k1 k2 k3 rst ph0 ph1 ph2 ph3 s0 s1 s2 s3 former
xdiv8   vdd 0 sel rst q1 q2 fb div8

* -----------------------------------------------------------------------------
* Loads: buffer input replica and wire on each phase, estimated nets
* -----------------------------------------------------------------------------
.subckt bufload vdd vss in
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0.26 nrs=0.26
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
cout out vss 8f
.ends
xl0 vdd 0 ph0 bufload
xl1 vdd 0 ph1 bufload
xl2 vdd 0 ph2 bufload
xl3 vdd 0 ph3 bufload
cw0 ph0 0 3f
cw1 ph1 0 3f
cw2 ph2 0 3f
cw3 ph3 0 3f
cws sel 0 20f
cwf fb  0 10f
cwq q2  0 5f
cs0 s0  0 2f
cs1 s1  0 2f
cs2 s2  0 2f
cs3 s3  0 2f

.tran {tper/50} {tstop}

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
.control
run
let tp   = v(per)[0]
let kk   = v(kv)[0]
let fm   = v(fv)[0]
let t0   = v(set)[0]
let nf   = v(nfbv)[0]
let want = 16 + kk/2

* feedback periods in oscillator periods
let edge = vector(nf + 1)
let i = 0
while i < nf + 1
  let n = i + 1
  meas tran tx when v(fb)=0.9 rise=$&n td=$&t0 > /dev/null
  let edge[i] = tx
  let i = i + 1
end
let errs = 0
let i = 0
while i < nf
  let period = (edge[i + 1] - edge[i])/tp
  if abs(period - want) > 0.25
    let errs = errs + 1
  end
  let i = i + 1
end
let mean = (edge[nf] - edge[0])/(nf*tp)

* sel pulses: any high or low pulse under a quarter period is a glitch
let glitches = 0
let minhi = 1
let minlo = 1
let nsel = 8*nf
let j = 1
meas tran ra when v(sel)=0.9 rise=1 td=$&t0 > /dev/null
while j <= nsel
  meas tran fa when v(sel)=0.9 fall=1 td=$&ra > /dev/null
  meas tran rb when v(sel)=0.9 rise=1 td=$&fa > /dev/null
  let hi = fa - ra
  let lo = rb - fa
  if hi < tp/4
    let glitches = glitches + 1
  end
  if lo < tp/4
    let glitches = glitches + 1
  end
  if hi < minhi
    let minhi = hi
  end
  if lo < minlo
    let minlo = lo
  end
  let ra = rb
  let j = j + 1
end

* phase high times, averaged over eight cycles
let h0 = 0
let h1 = 0
let j = 1
while j <= 8
  meas tran ua when v(ph0)=0.9 rise=$&j td=$&t0 > /dev/null
  meas tran ub when v(ph0)=0.9 fall=1 td=$&ua > /dev/null
  meas tran va when v(ph1)=0.9 rise=$&j td=$&t0 > /dev/null
  meas tran vb when v(ph1)=0.9 fall=1 td=$&va > /dev/null
  let h0 = h0 + (ub - ua)/8
  let h1 = h1 + (vb - va)/8
  let j = j + 1
end

* rotation timing per select line: rise after its phase, fall before its phase
let setmax = 0
let clrmin = 1
let ovlmin = 1
let nrot = floor(kk*nf/4) - 1
if nrot > 0
  foreach m 0 1 2 3
    let mv = $m
    let pv = mv - 1
    if pv < 0
      let pv = 3
    end
    set p = "$&pv"
    let j = 1
    while j <= nrot
      meas tran sr when v(s$m)=0.9 rise=$&j td=$&t0 > /dev/null
      let tq = sr - 0.9*tp
      meas tran pr when v(ph$m)=0.9 rise=1 td=$&tq > /dev/null
      meas tran of when v(s$p)=0.9 fall=1 td=$&tq > /dev/null
      meas tran sf when v(s$m)=0.9 fall=1 td=$&sr > /dev/null
      if sr - pr > setmax
        let setmax = sr - pr
      end
      if of - sr < ovlmin
        let ovlmin = of - sr
      end
      let tqf = sf - 0.9*tp
      meas tran pf when v(ph$m)=0.9 fall=1 td=$&tqf > /dev/null
      if pf - sf < clrmin
        let clrmin = pf - sf
      end
      let j = j + 1
    end
  end
end

* figures
let kint = floor(kk + 0.5)
let fint = floor(fm + 0.5)
set kn = "$&kint"
set fn = "$&fint"
if fm > 1100
  echo "overspeed_errors = $&errs"
else
  echo "ratio_errors = $&errs"
end
echo "ratio_k{$kn}_f{$fn} = $&mean"
echo "sel_glitches = $&glitches"
let minhi_ps = minhi*1e12
let minlo_ps = minlo*1e12
echo "sel_min_high_ps = $&minhi_ps"
echo "sel_min_low_ps = $&minlo_ps"
let h0_ps = h0*1e12
let h1_ps = h1*1e12
let dh_ps = (h0 - h1)*1e12
echo "p0_high_ps = $&h0_ps"
echo "p90_high_ps = $&h1_ps"
echo "iq_high_diff_ps = $&dh_ps"
if nrot > 0
  let set_ps = setmax*1e12
  let clr_ps = clrmin*1e12
  let ovl_ps = ovlmin*1e12
  echo "set_delay_max_ps = $&set_ps"
  echo "clear_margin_min_ps = $&clr_ps"
  echo "overlap_min_ps = $&ovl_ps"
end
.endc
.end
