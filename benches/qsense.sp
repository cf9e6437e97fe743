qsense quadrature sensor at 500 MHz
* ============================================================================
* qsense.sp            XOR averages and comparator against I/Q spacing
* ============================================================================

.param period=2n edge=50p deg={period/360}
.param dq=0 dstep=0 tstep=1 tclk=150n

* supplies
vsense vdda 0 {vdd}
vss    vss  0 0

* I at 500 MHz
vi    isrc 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})

* Q after I by 90 degrees plus dq, then plus dstep from tstep on
* tstep must fall 0.1 ns into a period, where qa and qb are both low.
vqa   qa 0 pulse(0 {vdd} {period/4+dq*deg}    {edge} {edge} {period/2-edge} {period})
vqb   qb 0 pulse(0 {vdd} {period/4+dstep*deg} {edge} {edge} {period/2-edge} {period})
bq    qsrc 0 v = time < tstep ? v(qa) : v(qb)

* comparator clock as the logic gives it, one 20 ns pulse every 8 reference
* cycles, rising at tclk
vclk  clksrc 0 pulse(0 {vdd} {tclk} {edge} {edge} {20n-edge} 160n)

* 200 ohm feeds and a light load on the output
ri    isrc   i   200
rq    qsrc   q   200
rclk  clksrc clk 200
xs    vdda vss i q clk late qsense
cl    late 0 5f

* averagers start near their settled levels to shorten the run
.ic v(xs.xor_avg1)={0.815+0.0108*dq}  v(xs.xor_avg2)={0.815+0.0108*dq}  v(xs.xor_avg)={0.815+0.0108*dq}
.ic v(xs.xnor_avg1)={0.815-0.0108*dq} v(xs.xnor_avg2)={0.815-0.0108*dq} v(xs.xnor_avg)={0.815-0.0108*dq}

.tran 10p 153n
.options maxstep=20p

.control
* figures kept in the const plot across runs
let cases = vector(5)
let cases[0] = -3
let cases[1] = -1
let cases[2] = 0
let cases[3] = 1
let cases[4] = 3
let vdiff = vector(5)
let late  = vector(5)
let ripple_mv = 0
let p_qsense_uw = 0
let settle_ns = 0
let err_decision_deg = 0

* static cases, decision on the clk edge at 150 ns
* The averages are read over the last 2 ns before the edge, as the comparator
* sees them. While clk is high the pair's gate charge pulls the difference in
* by several percent, so nothing is read then.
let n = 0
while n < 5
  let d = cases[n]
  alterparam dq = $&d
  alterparam dstep = $&d
  reset
  run
  meas tran va avg v(xs.xor_avg)  from=147.5n to=149.5n
  meas tran vb avg v(xs.xnor_avg) from=147.5n to=149.5n
  meas tran vl find v(late) at=152n
  let const.vdiff[n] = (va - vb)*1e3
  let const.late[n] = vl gt 0.9
  if d = 0
    let dwave = v(xs.xor_avg) - v(xs.xnor_avg)
    meas tran rmax max dwave from=147.5n to=149.5n
    meas tran rmin min dwave from=147.5n to=149.5n
    meas tran isense avg i(vsense) from=110n to=150n
    let const.ripple_mv = (rmax - rmin)*1e3
    let const.p_qsense_uw = -isense*v(vdda)[0]*1e6
  end
  destroy
  let n = n + 1
end

let vdiff_m3 = vdiff[0]
let vdiff_m1 = vdiff[1]
let vdiff_0  = vdiff[2]
let vdiff_p1 = vdiff[3]
let vdiff_p3 = vdiff[4]
let gain_mv_per_deg = (vdiff_p3 - vdiff_m3)/6
let offset_deg = vdiff_0/gain_mv_per_deg
let ripple_deg = ripple_mv/2/gain_mv_per_deg
let late_m3 = late[0]
let late_m1 = late[1]
let late_0  = late[2]
let late_p1 = late[3]
let late_p3 = late[4]
let band = 0.1*gain_mv_per_deg

* 3 degree step at 90.1 ns, as the code moves when clk falls, sampled every
* 2 ns until the next decision at 230 ns
let tst = 90.1e-9
let stop = 231e-9
alterparam dq = 0
alterparam dstep = 3
alterparam tstep = $&tst
alterparam tclk = 70n
reset
tran 10p $&stop
let k = 0
while k < 70
  let ts = tst + 0.9e-9 + k*2e-9
  meas tran sa find v(xs.xor_avg)  at=$&ts
  meas tran sb find v(xs.xnor_avg) at=$&ts
  let err = abs((sa - sb)*1e3 - const.vdiff_p3)
  if err gt const.band
    let const.settle_ns = (ts - tst)*1e9
  end
  let k = k + 1
end
meas tran sa find v(xs.xor_avg)  at=229.5n
meas tran sb find v(xs.xnor_avg) at=229.5n
let const.err_decision_deg = abs((sa - sb)*1e3 - const.vdiff_p3)/const.gain_mv_per_deg

setplot const
print vdiff_m3 vdiff_m1 vdiff_0 vdiff_p1 vdiff_p3 gain_mv_per_deg offset_deg ripple_mv ripple_deg
print late_m3 late_m1 late_0 late_p1 late_p3
print settle_ns err_decision_deg p_qsense_uw
.endc
.end
