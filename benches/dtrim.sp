dtrim bench: duty trim driven by the ring, loaded by the divide-by-2
* =============================================================================
* dtrim.sp             trim step, range, centre, splitter skew and power
* =============================================================================

* -----------------------------------------------------------------------------
* Case
* -----------------------------------------------------------------------------
* bstart is a band near 1000 MHz at 0.85 V in the ring bench at each corner.
.param bstart = {vdd < 1.75 ? 1 : vdd > 1.85 ? 8 : 3}
.param tmax   = 5p
.csparam bstart = {bstart}
.csparam supply = {vdd}
.csparam tmax   = {tmax}

* -----------------------------------------------------------------------------
* Supplies and control lines
* -----------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}
ven  ensrc 0 {vdd}
ren  ensrc en 1k
vrst rstsrc 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rrst rstsrc div_rst 1k
vb0  b0s 0 0
vb1  b1s 0 0
vb2  b2s 0 0
vb3  b3s 0 0
rb0  b0s b0 1k
rb1  b1s b1 1k
rb2  b2s b2 1k
rb3  b3s b3 1k
vt0  t0s 0 0
vt1  t1s 0 0
vt2  t2s 0 0
vt3  t3s 0 0
vt4  t4s 0 0
vt5  t5s 0 0
rt0  t0s t0 1k
rt1  t1s t1 1k
rt2  t2s t2 1k
rt3  t3s t3 1k
rt4  t4s t4 1k
rt5  t5s t5 1k

* -----------------------------------------------------------------------------
* Driver: ring fed by the bias cell
* -----------------------------------------------------------------------------
xbias vdda 0 en i_cp i_osc vmid bias
xcpin i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
vvctl vctlsrc 0 0.85
rvctl vctlsrc vctl 1k
xlpf  vctl 0 lpf
xring vddo 0 vctl i_osc b0 b1 b2 b3 osc ring
cw_osc osc 0 4f

* -----------------------------------------------------------------------------
* Device under test and its load: the divide-by-2 with buffer inputs
* -----------------------------------------------------------------------------
xdtrim vddo 0 osc t0 t1 t2 t3 t4 t5 clk clkb dtrim
cw_clk  clk  0 8f
cw_clkb clkb 0 8f
xdiv2 vddd 0 clk clkb div_rst p0 p90 p180 p270 div2
xpsel vddd 0 p0 p90 p180 p270 0 0 0 0 sel psel
cw_sel sel 0 20f
xb0 vddb 0 p0   o0 obuf
xb1 vddb 0 p90  o1 obuf
xb2 vddb 0 p180 o2 obuf
xb3 vddb 0 p270 o3 obuf
cw_p0   p0   0 10f
cw_p90  p90  0 10f
cw_p180 p180 0 10f
cw_p270 p270 0 10f
co0 o0 0 20f
co1 o1 0 20f
co2 o2 0 20f
co3 o3 0 20f

.save v(osc) v(clk) v(clkb) vddo#branch
.options klu

.control
let mid = supply/2
let settle = 30n
let tend = settle + 64*3n

* -----------------------------------------------------------------------------
* Every code near 1 GHz in one run
* -----------------------------------------------------------------------------
* The time step is held to 5 ps because a coarser one scatters each measured
* high time by up to a picosecond at ff, which swamps a 1.5 ps step.
let rest = bstart
let b = 0
while b < 4
  let level = (rest - 2*floor(rest/2))*supply
  alter vb$&b dc = $&level
  let rest = floor(rest/2)
  let b = b + 1
end
stop when time = $&settle
tran $&tmax $&tend 0 $&tmax

* Period and power at code 0
let tw = settle - 4n
meas tran posc trig v(osc) val=$&mid td=$&tw rise=1 targ v(osc) val=$&mid td=$&tw rise=2
let tp0 = settle - 4*posc
meas tran ivdd avg i(vddo) from=$&tp0 to=$&settle
let p_ring_trim_uw = -ivdd*supply*1e6

* Each code is set in step with osc, two periods after the last. The pulse
* read for it is the first osc pulse that starts 0.25 ns or more after the
* code is set, and the next code follows 0.6 periods plus 0.7 ns after that
* pulse's rise, which leaves about 0.8 ns after its falling edge. The run
* stops at the last code's end.
let tcode = vector(64)
let code = 0
while code < 64
  let tnow = time[length(time) - 1]
  let tcode[code] = tnow
  let rest = code
  let b = 0
  while b < 6
    let level = (rest - 2*floor(rest/2))*supply
    alter vt$&b dc = $&level
    let rest = floor(rest/2)
    let b = b + 1
  end
  meas tran rlast when v(osc)=$&mid rise=last
  let ahead = ceil((tnow + 0.25n - rlast)/posc)
  let tnext = rlast + ahead*posc + 0.6*posc + 0.7n
  if code = 63
    let tnext = rlast + ahead*posc + 2*posc
  end
  stop when time = $&tnext
  resume
  let code = code + 1
end

* -----------------------------------------------------------------------------
* High time added by the trim, one clk pulse of each code
* -----------------------------------------------------------------------------
* Each code is read on the clk pulse launched by the first osc pulse that
* starts 0.25 ns after the code is set, less the high time of that osc pulse.
* The path from osc to clk takes 0.43 to 0.8 ns over the corners, so the first
* clk rise more than 0.3 ns after the osc rise belongs to it. The next code
* comes at least 0.35 ns after the osc fall, so that it cannot reach the slow
* edge of the pulse being read.
let added = vector(64)
let code = 0
while code < 64
  let t = tcode[code] + 0.25n
  meas tran orr when v(osc)=$&mid rise=1 td=$&t
  meas tran of when v(osc)=$&mid fall=1 td=$&orr
  let tl = orr + 0.3n
  meas tran cr when v(clk)=$&mid rise=1 td=$&tl
  meas tran cf when v(clk)=$&mid fall=1 td=$&cr
  let added[code] = (cf - cr - (of - orr))*1e12
  let a = added[code]
  echo "code $&code added_ps $&a"
  if code = 32
    meas tran bf when v(clkb)=$&mid fall=1 td=$&tl
    meas tran br when v(clkb)=$&mid rise=1 td=$&bf
    let skew_rise_ps = (cr - bf)*1e12
    let skew_fall_ps = (cf - br)*1e12
    let duty_mid_pct = 100*(cf - cr)/posc
    let osc_duty_pct = 100*(of - orr)/posc
    let fosc_mhz = 1e-6/posc
  end
  let code = code + 1
end

let step_min_ps = 1000
let step_max_ps = -1000
let code = 0
while code < 63
  let step = added[code + 1] - added[code]
  let step_min_ps = step_min_ps - (step_min_ps - step)*(step lt step_min_ps)
  let step_max_ps = step_max_ps - (step_max_ps - step)*(step gt step_max_ps)
  let code = code + 1
end
let trim_step_ps   = (added[63] - added[0])/63
let range_below_ps = added[32] - added[0]
let range_above_ps = added[63] - added[32]
let range_min_ps   = range_below_ps - (range_below_ps - range_above_ps)*(range_above_ps lt range_below_ps)

echo "fosc_mhz = $&fosc_mhz"
echo "osc_duty_pct = $&osc_duty_pct"
echo "duty_mid_pct = $&duty_mid_pct"
echo "trim_step_ps = $&trim_step_ps"
echo "range_below_ps = $&range_below_ps"
echo "range_above_ps = $&range_above_ps"
echo "range_min_ps = $&range_min_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "p_ring_trim_uw = $&p_ring_trim_uw"
.endc
.end
