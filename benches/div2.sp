div2 bench: divide-by-2 driven by the duty trim, with its top-level loads
* =============================================================================
* div2.sp              phase edges, high times, power, start from reset
* =============================================================================

* -----------------------------------------------------------------------------
* Case
* -----------------------------------------------------------------------------
* start = 1 runs a clock just above the ring's fastest start at each corner
* (fstart, chosen by vdd) and releases the reset eight times, each an eighth
* of a period later against clk. kcode is the former's ratio input k, 8 so
* that the selection rotates.
.param start  = 0
.param fstart = {vdd < 1.75 ? 1400 : vdd > 1.85 ? 2300 : 1800}
.param fosc  = {start > 0.5 ? fstart : 1000}
.param tper  = {1u/fosc}
.param edge  = 60p
.param tcode = 32
.param kcode = 8
.param tmeas = 8n
.param tmax  = {start > 0.5 ? 10p : 5p}
.param trel  = 3.1n
.param tcyc  = {8.125*tper}
.param tend  = {start > 0.5 ? trel + 8*tper + 7*tcyc : tmeas + 24*tper}
.csparam start = {start}
.csparam trel  = {trel}
.csparam tcyc  = {tcyc}
.csparam tper  = {tper}
.csparam tmeas = {tmeas}
.csparam supply = {vdd}

.func bit(n, i) {floor(n / pwr(2, i)) - 2 * floor(n / pwr(2, i + 1))}

* -----------------------------------------------------------------------------
* Supplies, ring-like drive, trim and ratio codes, reset
* -----------------------------------------------------------------------------
vddo vddo 0 {vdd}
vddv vddv 0 {vdd}
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0 {edge} {edge} {tper/2 - edge} {tper})
rsrc src osc 200
cw_osc osc 0 4f
vt0 t0 0 {vdd * bit(tcode, 0)}
vt1 t1 0 {vdd * bit(tcode, 1)}
vt2 t2 0 {vdd * bit(tcode, 2)}
vt3 t3 0 {vdd * bit(tcode, 3)}
vt4 t4 0 {vdd * bit(tcode, 4)}
vt5 t5 0 {vdd * bit(tcode, 5)}
vk0 k0 0 {vdd * bit(kcode, 0)}
vk1 k1 0 {vdd * bit(kcode, 1)}
vk2 k2 0 {vdd * bit(kcode, 2)}
vk3 k3 0 {vdd * bit(kcode, 3)}
vrst rsts 0 pwl(0 {vdd} {trel - 100p} {vdd} {trel} 0)
vrep rsta rsts pulse(0 {vdd*start} {trel + 6*tper} 100p 100p {2*tper - 100p} {tcyc})
rrst rsta div_rst 1k
xdtrim vddo 0 osc t0 t1 t2 t3 t4 t5 clk clkb dtrim

* -----------------------------------------------------------------------------
* Device under test with the selector, former and counter
* -----------------------------------------------------------------------------
xdiv2   vddv 0 clk clkb div_rst p0 p90 p180 p270 div2
xpsel   vddd 0 p0 p90 p180 p270 s0 s1 s2 s3 sel psel
xformer vddd 0 sel q1 q2 fb k0 k1 k2 k3 div_rst
+       p0 p90 p180 p270 s0 s1 s2 s3 former
xdiv8   vddd 0 sel div_rst q1 q2 fb div8
cw_clk  clk  0 8f
cw_clkb clkb 0 8f
cw_p0   p0   0 6f
cw_p90  p90  0 6f
cw_p180 p180 0 6f
cw_p270 p270 0 6f
cw_s0   s0   0 4f
cw_s1   s1   0 4f
cw_s2   s2   0 4f
cw_s3   s3   0 4f
cw_sel  sel  0 20f
cw_q1   q1   0 4f
cw_q2   q2   0 6f
cw_fb   fb   0 10f

* -----------------------------------------------------------------------------
* Buffers with spines on I and Q, dummies on p180 and p270
* -----------------------------------------------------------------------------
xbuf_i  vddb 0 p0   clk_i    obuf
xbuf_q  vddb 0 p90  clk_q    obuf
xbuf_d2 vddb 0 p180 dummy180 obuf
xbuf_d3 vddb 0 p270 dummy270 obuf
cw_d180 dummy180 0 20f
cw_d270 dummy270 0 20f
rsi1 clk_i si1  25
csi1 si1   0    100f
rsi2 si1   iq_i 25
csi2 iq_i  0    100f
rsq1 clk_q sq1  25
csq1 sq1   0    100f
rsq2 sq1   iq_q 25
csq2 iq_q  0    100f

.save v(clk) v(clkb) v(div_rst) v(p0) v(p90) v(p180) v(p270) v(iq_i) v(iq_q) vddv#branch
.options klu
* The time step is held to 5 ps because a coarser one scatters the high times
* by about a picosecond. The start case only judges full swings.
.tran {tmax} {tend} 0 {tmax}

* -----------------------------------------------------------------------------
* Start from reset, or high times, delays, held levels and power
* -----------------------------------------------------------------------------
* The worst I and Q high times of the spine file are judged by the post
* script.
.control
run
let mid = supply/2

* Start from reset
* Each release is followed by two output periods in which p0 and p90 must each
* swing past 10 and 90 % of the supply.
if start gt 0.5
set wr_singlescale
set wr_vecnames
wrdata div2_start.txt v(div_rst) v(clk) v(p0) v(p90) v(p180) v(p270)
let lo = 0.1*supply
let hi = 0.9*supply
let fails = 0
let k = 0
while k lt 8
  let ta = trel + 8*tper + (k - 1)*tcyc
  if k eq 0
    let ta = trel
  end
  let n = 0
  while n lt 2
    let tb = ta + (2 + 2*n)*tper
    let tc = tb + 2*tper
    meas tran p0min min v(p0) from=$&tb to=$&tc
    meas tran p0max max v(p0) from=$&tb to=$&tc
    meas tran p90min min v(p90) from=$&tb to=$&tc
    meas tran p90max max v(p90) from=$&tb to=$&tc
    let bad = (p0min gt lo) or (p0max lt hi) or (p90min gt lo) or (p90max lt hi)
    let fails = fails + bad
    let n = n + 1
  end
  let k = k + 1
end
echo "start_fail_periods = $&fails"
else

* Spine ends for the high times of every period
set wr_singlescale
set wr_vecnames
wrdata div2_spines.txt v(iq_i) v(iq_q) v(clk) v(p0) v(p90)

* High times and delays at the cell
let t0 = tmeas
let h0 = 0
let h1 = 0
let h2 = 0
let h3 = 0
let held_low = -1
let held_high = 2*supply
let held_peak = -1
let j = 1
while j <= 4
  meas tran a0 when v(p0)=$&mid rise=$&j td=$&t0
  meas tran b0 when v(p0)=$&mid fall=1 td=$&a0
  meas tran a1 when v(p90)=$&mid rise=1 td=$&a0
  meas tran b1 when v(p90)=$&mid fall=1 td=$&a1
  meas tran a2 when v(p180)=$&mid rise=1 td=$&a0
  meas tran b2 when v(p180)=$&mid fall=1 td=$&a2
  meas tran a3 when v(p270)=$&mid rise=1 td=$&a0
  meas tran b3 when v(p270)=$&mid fall=1 td=$&a3
  let h0 = h0 + (b0 - a0)/4
  let h1 = h1 + (b1 - a1)/4
  let h2 = h2 + (b2 - a2)/4
  let h3 = h3 + (b3 - a3)/4

  * held phases, late in the opaque half of each latch
  let ta = a0 + 0.5*tper
  let tb = a0 + 0.8*tper
  let tc = b0 + 0.5*tper
  let td = b0 + 0.8*tper
  meas tran x0 min v(p0) from=$&ta to=$&tb
  meas tran y0 max v(p0) from=$&tc to=$&td
  meas tran u0 max v(p0) from=$&ta to=$&tb
  let ta = a1 + 0.5*tper
  let tb = a1 + 0.8*tper
  let tc = b1 + 0.5*tper
  let td = b1 + 0.8*tper
  meas tran x1 min v(p90) from=$&ta to=$&tb
  meas tran y1 max v(p90) from=$&tc to=$&td
  meas tran u1 max v(p90) from=$&ta to=$&tb
  if x0 lt held_high
    let held_high = x0
  end
  if x1 lt held_high
    let held_high = x1
  end
  if y0 gt held_low
    let held_low = y0
  end
  if y1 gt held_low
    let held_low = y1
  end
  if u0 gt held_peak
    let held_peak = u0
  end
  if u1 gt held_peak
    let held_peak = u1
  end
  let j = j + 1
end
meas tran rz when v(p0)=$&mid rise=1 td=$&t0
meas tran fz when v(p0)=$&mid fall=1 td=$&rz
let ckr = rz - tper/2
meas tran cz when v(clk)=$&mid rise=1 td=$&ckr
let fzc = fz - tper/2
meas tran cg when v(clk)=$&mid rise=1 td=$&fzc
meas tran bf when v(clkb)=$&mid fall=1 td=$&t0
meas tran cb when v(clk)=$&mid rise=1 td=$&t0
meas tran br when v(clkb)=$&mid rise=1 td=$&t0
meas tran cd when v(clk)=$&mid fall=1 td=$&t0
let t1 = t0 + 8*tper
meas tran pw avg i(vddv) from=$&t0 to=$&t1

let p0_rise_ps = (rz - cz)*1e12
let p0_fall_ps = (fz - cg)*1e12
let p0_high_ps = h0*1e12
let p90_high_ps = h1*1e12
let p180_high_ps = h2*1e12
let p270_high_ps = h3*1e12
let duty_p0_pct = 100*h0/(2*tper)
let duty_p90_pct = 100*h1/(2*tper)
let clk_skew_rise_ps = (cb - bf)*1e12
let clk_skew_fall_ps = (cd - br)*1e12
let power_uw = -pw*supply*1e6
echo "p0_rise_ps = $&p0_rise_ps"
echo "p0_fall_ps = $&p0_fall_ps"
echo "p0_high_ps = $&p0_high_ps"
echo "p90_high_ps = $&p90_high_ps"
echo "p180_high_ps = $&p180_high_ps"
echo "p270_high_ps = $&p270_high_ps"
echo "duty_p0_pct = $&duty_p0_pct"
echo "duty_p90_pct = $&duty_p90_pct"
echo "clk_skew_rise_ps = $&clk_skew_rise_ps"
echo "clk_skew_fall_ps = $&clk_skew_fall_ps"
echo "held_low_max_v = $&held_low"
echo "held_high_min_v = $&held_high"
echo "held_high_max_v = $&held_peak"
echo "power_uw = $&power_uw"
end
.endc
.end
