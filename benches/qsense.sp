qsense quadrature sensor at 500 MHz
* ============================================================================
* qsense.sp            decision offset and averages against I/Q spacing
* ============================================================================

* ----------------------------------------------------------------------------
* Case
* ----------------------------------------------------------------------------
* mode 0 is the offset row's skew ramp, mode 1 the fixed skews and step
.param mode   = 0
.param period = 2n
.param edge   = 60p
.param deg    = {period/360}

* known extra Q delay in deg, which the ramp must read as that much offset
.param qshift = 0
.csparam qshift = {qshift}

* ramp, rate in deg/ns, from lo up to hi and down to bottom
* The turns of the 48 sign-off samples lay between -1.33 and +0.98 deg. The
* ends are kept a whole number of decisions (0.25 deg) apart from the former
* -2.4 and +2.2 deg, so that every decision falls at the same skew as before.
.param rate   = 0.025
.param lo     = -2.4
.param hi     = 1.7
.param bottom = -1.95
.param turns = {floor((hi - lo)/rate/(period*1e9) + 0.5)}
.param slope = {rate*1e9*period*period/360}
.csparam rate   = {rate}
.csparam lo     = {lo}
.csparam hi     = {hi}
.csparam bottom = {bottom}
.csparam tturn  = {turns*period}
.csparam mode   = {mode}
.csparam period = {period}
.csparam supply = {vdd}

* fixed skews and step for mode 1
.param dq = 0 dstep = 0 tstep = 1 tkick = 70n tread = 150n
.csparam tkick = {tkick}
.csparam tread = {tread}

* comparator clock, one pulse of hold every tc from tc0
* The ramp clocks every 10 ns, not every 160 ns as the logic does, to keep the
* run short. Pulses of 20 ns every 40 ns on a ramp four times slower gave the
* same offset within the ramp's 0.125 deg.
.param tc   = {mode ? 160n : 10n}
.param hold = {mode ? 20n : 5n}
.param tc0  = {mode ? tread : 10n}
.csparam tc   = {tc}
.csparam hold = {hold}
.csparam tc0  = {tc0}

* memory runs, latch state before the decision (1 for late), decision time
* and halvings of the search
.param prev = 0
.param tmem = 2n
.param hold_mem = 5n
.param halvings = 7
.csparam tmem = {tmem}
.csparam hold_mem = {hold_mem}
.csparam halvings = {halvings}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsense vdda 0 {vdd}
vss    vss  0 0

* ----------------------------------------------------------------------------
* I and Q as at the spine ends
* ----------------------------------------------------------------------------
* Q is switched from qa to qb at tsw, where both are low. On the ramp qa runs
* slow by slope a period and qb as fast, aligned at the turn.
.param tda  = {mode ? period/4 + dq*deg : period/4 + (lo + qshift)*deg}
.param pera = {mode ? period : period + slope}
.param tdb  = {mode ? period/4 + dstep*deg : period/4 + (lo + qshift)*deg + 2*turns*slope}
.param perb = {mode ? period : period - slope}
.param tsw  = {mode ? tstep : turns*period + 0.1n}

vi  isrc 0 pulse(0 {vdd} 0     {edge} {edge} {period/2 - edge} {period})
vqa qa   0 pulse(0 {vdd} {tda} {edge} {edge} {pera/2 - edge}   {pera})
vqb qb   0 pulse(0 {vdd} {tdb} {edge} {edge} {perb/2 - edge}   {perb})
bq  qsrc 0 v = time < tsw ? v(qa) : v(qb)

* buffer output stage and 200 fF spines
rsi  isrc ib1 150
rsi1 ib1  si1 25
csi1 si1  0   100f
rsi2 si1  i   25
csi2 i    0   100f
rsq  qsrc qb1 150
rsq1 qb1  sq1 25
csq1 sq1  0   100f
rsq2 sq1  q   25
csq2 q    0   100f

* ----------------------------------------------------------------------------
* Comparator clock through the logic's output resistance
* ----------------------------------------------------------------------------
vclk clksrc 0 pulse(0 {vdd} {tc0} 200p 200p {hold - 200p} {tc})
rclk clksrc clk 1k

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------
xs vdda vss i q clk late qsense
cl late 0 5f

* Averagers start at their level for the first skew. Mismatch moves the true
* level by a few mV, so the first 60 ns of either mode are not read.
.param s0  = {mode ? dq : lo}
.param avg = {0.453*vdd}
.ic v(xs.xor_avg1)={avg + 0.0108*s0}  v(xs.xor_avg2)={avg + 0.0108*s0}  v(xs.xor_avg)={avg + 0.0108*s0}
.ic v(xs.xnor_avg1)={avg - 0.0108*s0} v(xs.xnor_avg2)={avg - 0.0108*s0} v(xs.xnor_avg)={avg - 0.0108*s0}
.ic v(late)={prev*vdd} v(xs.iq_early)={vdd - prev*vdd}

.param step = {mode ? 5p : 20p}
.csparam step = {step}

.control
let mid = supply/2
let center = 0
let now = 0

if mode = 0
* ----------------------------------------------------------------------------
* Skew ramp, up to hi and down to bottom
* ----------------------------------------------------------------------------
  let tend = tturn + (hi - bottom)/rate*1e-9 + hold
  tran 10p $&tend 0 $&step
  meas tran dir trig v(isrc) val=$&mid rise=30 targ v(i) val=$&mid rise=30
  meas tran dif trig v(isrc) val=$&mid fall=30 targ v(i) val=$&mid fall=30
  meas tran dqr trig v(qsrc) val=$&mid rise=30 targ v(q) val=$&mid rise=30
  meas tran dqf trig v(qsrc) val=$&mid fall=30 targ v(q) val=$&mid fall=30
  let pin_skew_deg = (dqr + dqf - dir - dif)/2/period*360

* Each decision is read at the end of its pulse. A turn is placed halfway
* between the two decisions that bracket it, and the averagers' lag cancels
* in the mean of the rising and falling turns.
  let up_at = -1
  let down_at = -1
  let up_flips = 0
  let down_flips = 0
  let first_late = -1
  let turn_late = -1
  let last_late = -1
  let before = -1
  let k = 0
  let tk = tc0
  while tk + hold < tend
    let tsample = tk + hold - 0.5n
    meas tran vl find v(late) at=$&tsample
    let now = vl gt mid
    if tk ge 60n
      if tk le tturn
        let s = lo + rate*tk*1e9
        if before = 0
          if now = 1
            let up_flips = up_flips + 1
            if up_flips = 1
              let up_at = s - rate*tc*1e9/2
            end
          end
        end
        if first_late < 0
          let first_late = now
        end
        let turn_late = now
      else
        let s = hi - rate*(tk - tturn)*1e9
        if before = 1
          if now = 0
            let down_flips = down_flips + 1
            if down_flips = 1
              let down_at = s + rate*tc*1e9/2
            end
          end
        end
        let last_late = now
      end
      let before = now
    end
    let k = k + 1
    let tk = tc0 + k*tc
  end

  print up_flips down_flips first_late turn_late last_late
  print up_at down_at pin_skew_deg

* A turn outside the ramp prints no offset, so the row fails.
  let found = (first_late eq 0) & (turn_late eq 1) & (last_late eq 0)
  let found = found & (up_flips ge 1) & (down_flips ge 1)
  if found
    let offset_deg = (up_at + down_at)/2 + pin_skew_deg
    let lag_deg = (up_at - down_at)/2
    print offset_deg lag_deg
    let const.center = (up_at + down_at)/2
  else
    echo "no turn within the ramp from lo to hi"
  end

* ----------------------------------------------------------------------------
* Decision memory, turning skew after a late and after an early decision
* ----------------------------------------------------------------------------
* One decision at tmem, with the averagers at their level for the skew by .ic
* and the SR latch set to the previous decision. The averagers hardly move in
* tmem, so the turn is read against their starting difference (21.6 mV/deg,
* 3 % above the sensor's gain at tt). The latch is read at the end of the
* clk pulse, as the logic reads it, because a decision near the turn takes
* several ns at ss.
* The turn after a late decision is found within 3.2 deg around the ramp's
* turn, to 0.025 deg. The two ends of that last bracket are then decided after
* an early decision. Where they go the same way, both turns lie in one bracket
* and the memory reads 0. Otherwise the turn after an early decision is found
* within 1.6 deg around the first. A turn that never leaves an end of its
* bracket prints no memory. memory_deg is positive where the comparator
* repeats its last decision.
  setplot const
  let turn_mem = vector(2)
  let inside = 1
  let state = 1
  let width = 3.2
  let middle = center
  let below = middle - width/2
  let above = middle + width/2
  let left = halvings
  let checks = 0
  let low_ok = 0
  while state ge 0
    let x = (below + above)/2
    if checks = 2
      let x = below
    end
    if checks = 1
      let x = above
    end
    alterparam mode = 1
    alterparam dq = $&x
    alterparam dstep = $&x
    alterparam tc0 = $&tmem
    alterparam hold = $&hold_mem
    alterparam tc = 1u
    alterparam prev = $&state
    reset
    let tstop = tmem + hold_mem
    let tlate = tmem + hold_mem - 0.5n
    tran 10p $&tstop 0 $&step
    meas tran vl find v(late) at=$&tlate
    let const.now = vl gt const.mid
    destroy
    setplot const

    if checks = 2
      let low_ok = now eq 0
      let checks = 1
    else
      if checks = 1
        let checks = 0
        if low_ok & now
          let turn_mem[0] = turn_mem[1]
          let state = -1
        else
          let width = width/2
          let below = middle - width/2
          let above = middle + width/2
          let left = halvings - 1
        end
      else
        if now
          let above = x
        else
          let below = x
        end
        let left = left - 1
        if left = 0
          let edge_gap = width/(2^(halvings - 1 + state))
          let inside = inside & (below gt middle - width/2 + edge_gap/2)
          let inside = inside & (above lt middle + width/2 - edge_gap/2)
          let turn_mem[state] = (below + above)/2
          let middle = turn_mem[state]
          let checks = 2*state
          let state = state - 1
        end
      end
    end
  end
  let turn_after_early = turn_mem[0]
  let turn_after_late = turn_mem[1]
  print turn_after_early turn_after_late
  if inside
    let memory_deg = turn_after_early - turn_after_late
    print memory_deg
  else
    echo "memory turn outside its bracket"
  end
else
* ----------------------------------------------------------------------------
* Fixed skews, decision at tc0
* ----------------------------------------------------------------------------
* Averages are read over the last period before the clk edge, as the
* comparator sees them, because the pair's gate charge pulls both inputs
* while clk is high.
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
  let edge_ps = 0
  let pin_skew_deg = 0
  let settle_ns = 0
  let tau_ns = 0
  let err_decision_deg = 0
  let loser_min_v = 0
  let loser_set_v = 0
  let n = 0
  while n < 5
    let d = cases[n]
    alterparam dq = $&d
    alterparam dstep = $&d
    reset
    let tstop = tread + 3n
    let tw0 = tread - 2n
    let tlate = tread + 2n
    tran 10p $&tstop 0 $&step
    meas tran va avg v(xs.xor_avg)  from=$&tw0 to=$&tread
    meas tran vb avg v(xs.xnor_avg) from=$&tw0 to=$&tread
    meas tran vl find v(late) at=$&tlate
    let const.vdiff[n] = (va - vb)*1e3
    let const.late[n] = vl gt const.mid

* The losing output dips while both fall together, and its inverter must stay
* low, or the NOR latch sees both sets. Read near the null.
    if d = 0
      let upper = (v(xs.out_late) + v(xs.out_early))/2 + abs(v(xs.out_late) - v(xs.out_early))/2
      let both = (v(xs.set_late) + v(xs.set_early))/2 - abs(v(xs.set_late) - v(xs.set_early))/2
      meas tran dip min upper from=$&tread to=$&tstop
      meas tran glitch max both from=$&tread to=$&tstop
      let const.loser_min_v = dip
      let const.loser_set_v = glitch
    end
    if d = 0
      let dwave = v(xs.xor_avg) - v(xs.xnor_avg)
      meas tran rmax max dwave from=$&tw0 to=$&tread
      meas tran rmin min dwave from=$&tw0 to=$&tread
      meas tran isense avg i(vsense) from=110n to=$&tread
      let vlow = 0.1*const.supply
      let vhigh = 0.9*const.supply
      meas tran trise trig v(i) val=$&vlow rise=60 targ v(i) val=$&vhigh rise=60
      let const.ripple_mv = (rmax - rmin)*1e3
      let const.p_qsense_uw = -isense*const.supply*1e6
      let const.edge_ps = trise*1e12
      meas tran dir trig v(isrc) val=$&mid rise=30 targ v(i) val=$&mid rise=30
      meas tran dif trig v(isrc) val=$&mid fall=30 targ v(i) val=$&mid fall=30
      meas tran dqr trig v(qsrc) val=$&mid rise=30 targ v(q) val=$&mid rise=30
      meas tran dqf trig v(qsrc) val=$&mid fall=30 targ v(q) val=$&mid fall=30
      let const.pin_skew_deg = (dqr + dqf - dir - dif)/2/period*360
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
  let average_null_deg = pin_skew_deg - vdiff_0/gain_mv_per_deg
  let ripple_deg = ripple_mv/2/gain_mv_per_deg
  let late_m3 = late[0]
  let late_m1 = late[1]
  let late_p1 = late[3]
  let late_p3 = late[4]

* ----------------------------------------------------------------------------
* 3 deg step as the code moves, decision 140 ns later
* ----------------------------------------------------------------------------
* The difference is averaged over each period after the step and compared
* with the static +3 deg case. tau is the slow time constant of its tail,
* between 0.3 and 0.03 deg.
  let tst = 90.1n
  let stop = 231n
  alterparam dq = 0
  alterparam dstep = 3
  alterparam tstep = 90.1n
  alterparam tc0 = $&tkick
  reset
  tran 10p $&stop 0 $&step
  meas tran fa avg v(xs.xor_avg)  from=227.5n to=229.5n
  meas tran fb avg v(xs.xnor_avg) from=227.5n to=229.5n
  let final = (fa - fb)*1e3
  let const.err_decision_deg = abs(final - const.vdiff_p3)/const.gain_mv_per_deg
  let const.settle_ns = 0
  let t_high = 0
  let t_low = 0
  let e_before = 10
  let t_before = 0
  let k = 1
  while k < 69
    let ts = 90n + k*2n
    let tw = ts - 2n
    meas tran sa avg v(xs.xor_avg)  from=$&tw to=$&ts
    meas tran sb avg v(xs.xnor_avg) from=$&tw to=$&ts
    let e = abs((sa - sb)*1e3 - const.vdiff_p3)/const.gain_mv_per_deg
    if e gt 0.1
      let const.settle_ns = (ts - tst)*1e9
    end
    let e = abs((sa - sb)*1e3 - final)/const.gain_mv_per_deg
    if e_before gt 0.3
      if e le 0.3
        let t_high = t_before + (ts - t_before)*ln(e_before/0.3)/ln(e_before/e)
      end
    end
    if e_before gt 0.03
      if e le 0.03
        let t_low = t_before + (ts - t_before)*ln(e_before/0.03)/ln(e_before/e)
      end
    end
    let e_before = e
    let t_before = ts
    let k = k + 1
  end
  let const.tau_ns = (t_low - t_high)/ln(10)*1e9
  setplot const
  print vdiff_m3 vdiff_m1 vdiff_0 vdiff_p1 vdiff_p3 gain_mv_per_deg average_null_deg
  print late_m3 late_m1 late_p1 late_p3 ripple_mv ripple_deg edge_ps pin_skew_deg
  print settle_ns tau_ns err_decision_deg p_qsense_uw loser_min_v loser_set_v
end
.endc
.end
