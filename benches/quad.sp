quad bench: I/Q spacing and duty at 500 MHz after the sensor's trim and tracking
* =============================================================================
* quad.sp              ring to spines, trim search and tracking
* =============================================================================

* -----------------------------------------------------------------------------
* Case
* -----------------------------------------------------------------------------
* The ring starts on its corner's band at vstart, with its tail rail and duty
* servo at their running levels, so it runs settled from the first cycle.
* Each run counts the ring before the first decision, takes the band that the
* logic's search would choose and moves vctl to where the loop holds
* 1000 MHz, so the trim runs on a part that is settled before its first
* decision. A tdrift other than 999 moves the part to that temperature after
* the trim, where the code follows by single codes.
*
* The start levels are those of the nominal part at each corner, read from
* the runs' own start records: cold for the drift case's trim at -40 C, and
* vhot, railhot and servohot for its tracking at 125 C, vhot as a move from
* the trim's vctl.
.param tdrift  = 999
.param cold    = {tdrift < 999 ? 1 : 0}
.param bstart  = {vdd < 1.75 ? 0 : vdd > 1.85 ? 8 : 3}
.param vstart  = {vdd < 1.75 ? (cold ? 0.71 : 0.80) : 0.83}
.param railic  = {vdd < 1.75 ? (cold ? 0.667 : 0.672) : vdd > 1.85 ? 0.897 : (cold ? 0.779 : 0.785)}
.param servoic = {vdd < 1.75 ? (cold ? 1.022 : 1.07) : vdd > 1.85 ? 0.911 : (cold ? 0.967 : 0.95)}
.param vhot    = {vdd < 1.75 ? -0.022 : vdd > 1.85 ? -0.19 : -0.063}
.param railhot = {vdd < 1.75 ? 0.674 : vdd > 1.85 ? 0.887 : 0.777}
.param servohot = {vdd < 1.75 ? 1.057 : vdd > 1.85 ? 0.914 : 0.962}
.param tcode   = 32
.param kcode   = 8
.csparam bstart  = {bstart}
.csparam vstart  = {vstart}
.csparam railic  = {railic}
.csparam servoic = {servoic}
.csparam vhot    = {vhot}
.csparam railhot = {railhot}
.csparam servohot = {servohot}
.csparam tdrift  = {tdrift}
.csparam supply  = {vdd}

* Ring gain at the band's vmid, relative to its frequency, read from the ring
* bench's band tables. The ratios of neighbouring bands are set per corner
* in the schedule below.
.param gain     = {vdd < 1.75 ? 0.205 : vdd > 1.85 ? 0.26 : 0.242}
.csparam gain     = {gain}

* Decision waits
* Every decision waits until the code step before it has settled on the
* averagers' slow time constant tau to within residual degrees:
* wait = tau*ln(step/residual), with step the code step times codestep, or
* start for the first decision. tau is the qsense bench's settling time of a
* 3 deg step to 0.1 deg over ln(30), with a tenth added; the drift case takes
* the slow value, because it tracks at 125 C.
*
* start bounds the averagers' distance from their settled level when div_rst
* falls. It is push, the reset's push upwards (the XOR is high while div_rst
* is held) and the divide-by-2's first cycles, plus the untrimmed error,
* which the post holds below start less push. The phases start at their
* reset levels, so div_rst is held for one ring cycle only. push is the
* largest measured at ss and ff, -40 C to 125 C, taken back to the release on
* tau from 0.3 of the first wait on, where the first early read falls.
.param tau      = {vdd < 1.75 || tdrift < 999 ? 16.8n : vdd > 1.85 ? 9.1n : 12.3n}
.param residual = 0.1
.param codestep = 0.6
.param push     = 30
.param start    = 34
.param hold     = 5n
.param trel     = 1n
.param tprobe   = 25n
.param window   = 24n
.param tracks   = 12
.csparam tau      = {tau}
.csparam residual = {residual}
.csparam codestep = {codestep}
.csparam push     = {push}
.csparam start    = {start}
.csparam hold     = {hold}
.csparam trel     = {trel}
.csparam tprobe   = {tprobe}
.csparam window   = {window}
.csparam tracks   = {tracks}

* Early decisions
* The comparator is clocked before the full wait once the settled decision's
* sign is certain: the averagers' difference must exceed offset plus what the
* steps moving against it can still take away. A step moves the difference
* monotonically, up for a higher code, and what remains is below spread times
* the step decaying on tau (the three sections peak at 1.2). The reset's push
* is upward and below start. offset is 5 sigma of the comparator's pair and
* latch with twice the largest ripple (0.85 deg), plus 0.05 deg for the
* comparator's memory of its last decision, which the qsense bench reads as 0
* to its 0.025 deg step in 16 samples at each corner, and degv lies above the
* sensor's gain.
* kick bounds the comparator's kickback on the averagers, which leaves up to
* 0.2 deg against each decision (ss and ff records). The difference is read
* at every twentieth of the full wait from 0.1 on, and from 0.3 on for the
* first decision, where the push's bound starts.
.param offset = 0.9
.param spread = 1.5
.param degv   = 0.025
.param kick   = 0.4
.csparam offset = {offset}
.csparam spread = {spread}
.csparam degv   = {degv}
.csparam kick   = {kick}

.func bit(n, i) {floor(n / pwr(2, i)) - 2 * floor(n / pwr(2, i + 1))}

* -----------------------------------------------------------------------------
* Supplies, one source a domain
* -----------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}

* -----------------------------------------------------------------------------
* Control lines through the logic's output resistance
* -----------------------------------------------------------------------------
* cmp_clk gets one pulse a decision, placed by the run. The pulse is high for
* hold, a quarter of the logic's reference period, and the code moves as it
* falls.
ven  ensrc  0 {vdd}
ren  ensrc  en 1k
vrst rstsrc 0 pwl(0 {vdd} {trel} {vdd} {trel + 100p} 0)
rrst rstsrc div_rst 1k
vcmp cmpsrc 0 pwl(0 0 1u 0)
rcmp cmpsrc cmp_clk 1k

vb0 b0s 0 {vdd * bit(bstart, 0)}
vb1 b1s 0 {vdd * bit(bstart, 1)}
vb2 b2s 0 {vdd * bit(bstart, 2)}
vb3 b3s 0 {vdd * bit(bstart, 3)}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
vt0 t0s 0 {vdd * bit(tcode, 0)}
vt1 t1s 0 {vdd * bit(tcode, 1)}
vt2 t2s 0 {vdd * bit(tcode, 2)}
vt3 t3s 0 {vdd * bit(tcode, 3)}
vt4 t4s 0 {vdd * bit(tcode, 4)}
vt5 t5s 0 {vdd * bit(tcode, 5)}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
vk0 k0s 0 {vdd * bit(kcode, 0)}
vk1 k1s 0 {vdd * bit(kcode, 1)}
vk2 k2s 0 {vdd * bit(kcode, 2)}
vk3 k3s 0 {vdd * bit(kcode, 3)}
rk0 k0s k0 1k
rk1 k1s k1 1k
rk2 k2s k2 1k
rk3 k3s k3 1k

* -----------------------------------------------------------------------------
* Bias, filter and ring
* -----------------------------------------------------------------------------
xbias  vdda 0 en i_cp i_osc vmid bias
xcpin  i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
vvctl  vctlsrc 0 {vstart}
rvctl  vctlsrc vctl 1k
xlpf   vctl 0 lpf
xring  vddo 0 vctl i_osc b0 b1 b2 b3 osc ring
xdtrim vddo 0 osc t0 t1 t2 t3 t4 t5 clk clkb dtrim

* -----------------------------------------------------------------------------
* Divide-by-2, selector, former and counter
* -----------------------------------------------------------------------------
xdiv2   vddd 0 clk clkb div_rst p0 p90 p180 p270 div2
xpsel   vddd 0 p0 p90 p180 p270 s0 s1 s2 s3 sel psel
xformer vddd 0 sel q1 q2 fb k0 k1 k2 k3 div_rst
+       p0 p90 p180 p270 s0 s1 s2 s3 former
xdiv8   vddd 0 sel div_rst q1 q2 fb div8

* -----------------------------------------------------------------------------
* Buffers, spines and sensor
* -----------------------------------------------------------------------------
xbuf_i  vddb 0 p0   clk_i    obuf
xbuf_q  vddb 0 p90  clk_q    obuf
xbuf_d2 vddb 0 p180 dummy180 obuf
xbuf_d3 vddb 0 p270 dummy270 obuf
rsi1 clk_i si1  25
csi1 si1   0    100f
rsi2 si1   iq_i 25
csi2 iq_i  0    100f
rsq1 clk_q sq1  25
csq1 sq1   0    100f
rsq2 sq1   iq_q 25
csq2 iq_q  0    100f
xqsense vdda 0 iq_i iq_q cmp_clk iq_late qsense
clate iq_late 0 5f
cfb   fb 0 5f
cq2   q2 0 5f

* -----------------------------------------------------------------------------
* Wire loads as at the top level
* -----------------------------------------------------------------------------
cw_icp  i_cp     0 10f
cw_iosc i_osc    0 10f
cw_vmid vmid     0 10f
cw_vctl vctl     0 10f
cw_osc  osc      0 4f
cw_clk  clk      0 8f
cw_clkb clkb     0 8f
cw_p0   p0       0 6f
cw_p90  p90      0 6f
cw_p180 p180     0 6f
cw_p270 p270     0 6f
cw_s0   s0       0 4f
cw_s1   s1       0 4f
cw_s2   s2       0 4f
cw_s3   s3       0 4f
cw_sel  sel      0 20f
cw_q1   q1       0 4f
cw_q2   q2       0 6f
cw_fb   fb       0 10f
cw_d180 dummy180 0 20f
cw_d270 dummy270 0 20f

* -----------------------------------------------------------------------------
* Initial state
* -----------------------------------------------------------------------------
* Averagers start at their level for 90 degrees, so the first decision sees
* the untrimmed error grow from zero and never crosses it.
.ic v(xqsense.xor_avg1)={0.453*vdd}  v(xqsense.xor_avg2)={0.453*vdd}  v(xqsense.xor_avg)={0.453*vdd}
.ic v(xqsense.xnor_avg1)={0.453*vdd} v(xqsense.xnor_avg2)={0.453*vdd} v(xqsense.xnor_avg)={0.453*vdd}

* ring1 starts low, so the transient does not start from the ring's
* metastable point, where the operating point hung at ff, -40 C with the duty
* servo and some mismatch samples. The bias's timer starts empty, so its
* bypass is closed. The tail rail and the duty servo start at their running
* levels: from the held ring's rail (0.45 V) the tail's gate coupling kicked
* i_osc up by 90 mV, which the bias took about 55 ns to recover, and the ring
* ran up to 15 % fast over the first 100 ns.
.ic v(xring.ring1)=0 v(xbias.n_tm)=0
.ic v(xring.rail)={railic} v(xring.vdcc)={servoic} v(xring.avg)={vdd/2}

* The phases start at their reset levels. With the divide-by-2 left to the
* operating point, ff samples 1, 2 and 5 at -40 C failed gmin and source
* stepping and hung in ngspice's transient operating point.
.ic v(p0)=0 v(p90)={vdd} v(p180)={vdd} v(p270)=0

.save v(osc) v(iq_i) v(iq_q) v(iq_late) v(vmid) v(xring.rail) v(xring.vdcc)
.save v(xqsense.xor_avg) v(xqsense.xnor_avg)
.options klu

.control
set wr_singlescale
set wr_vecnames

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* fullwait holds the rule's full wait after each code step, from the release
* for the first decision. The search steps by 16, 8, 4, 2 and 1 codes, and
* each tracking decision follows a step of one code and waits at least for
* the measuring window. Every decision takes its wait from here, the run's
* end bound and the worst residual too.
let mid      = supply/2
let codes    = vector(6)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 8
let codes[3] = 4
let codes[4] = 2
let codes[5] = 1
let trackgap = hold + tau*ln(codestep/residual)
if trackgap < window
  let trackgap = window
end
let fullwait    = vector(6 + tracks)
let fullwait[0] = tau*ln(start/residual)
let n = 1
while n < 6 + tracks
  if n < 6
    let fullwait[n] = tau*ln(codes[n]*codestep/residual)
  else
    let fullwait[n] = trackgap - hold
  end
  let n = n + 1
end

* decision times with every wait in full
let trimwhen    = vector(6 + tracks)
let trimwhen[0] = trel + fullwait[0]
let n = 1
while n < 6 + tracks
  let trimwhen[n] = trimwhen[n - 1] + hold + fullwait[n]
  let n = n + 1
end
let driftwhen = vector(1 + tracks)
let driftwhen[0] = trimwhen[0]
let n = 1
while n < 1 + tracks
  let driftwhen[n] = driftwhen[n - 1] + hold + fullwait[5 + n]
  let n = n + 1
end

* worst residual at a decision, summed over every earlier step
let worst = 0
let n = 0
while n < 6 + tracks
  let sum = start*exp(-(trimwhen[n] - trel)/tau)
  let m = 1
  while m le n
    let size = codestep
    if m < 6
      let size = codes[m]*codestep
    end
    let sum = sum + size*exp(-(trimwhen[n] - trimwhen[m - 1] - hold)/tau)
    let m = m + 1
  end
  if sum > worst
    let worst = sum
  end
  let n = n + 1
end
echo "settle_residual_deg = $&worst"

* Band ratios
* Each band's frequency over the one below it, at vmid, from the ring bench's
* band tables. They run from 0.92 to 0.98, and one ratio of 0.95 for every
* band sent the start to a neighbour and back in four ss runs and one tt run.
if supply < 1.75
  compose ratio values 0.919 0.931 0.929 0.955 0.936 0.945 0.942 0.976 0.946 0.954 0.951 0.969 0.954 0.961 0.958
else
  if supply > 1.85
    compose ratio values 0.934 0.939 0.941 0.948 0.947 0.950 0.951 0.960 0.955 0.958 0.959 0.964 0.962 0.964 0.964
  else
    compose ratio values 0.925 0.934 0.934 0.951 0.940 0.947 0.946 0.968 0.950 0.956 0.954 0.966 0.957 0.962 0.961
  end
end

let band   = bstart
let vset   = vstart
let rail   = railic
let servo  = servoic
let code   = 32
let probes = 0
let passes = 1
if tdrift < 999
  let passes = 2
end
echo "start $&start" > quad_windows.txt
echo "push $&push" >> quad_windows.txt

* -----------------------------------------------------------------------------
* Trim at the corner temperature, then tracking at tdrift
* -----------------------------------------------------------------------------
let pass = 0
while pass < passes
  if pass = 0
    let when = trimwhen
    let search = 6
  else
    let when = driftwhen
    let search = 0
    let vset  = vset + vhot
    let rail  = railhot
    let servo = servohot
  end
  let steps = length(when)

  * Start
  * The first tprobe of each run counts the ring over eight cycles, which fit
  * the last 12 ns down to about 800 MHz. The run goes on with vctl moved to
  * hold 1000 MHz once the band is the one the search would choose, the rail
  * and servo started within 20 mV of their running levels and vctl moves by
  * 30 mV at most, because the gain from the tables misses larger moves by
  * up to 0.7 % (ss sample 4). Otherwise it starts again from the corrected
  * point.
  let started   = 0
  let tries     = 0
  let bandfixed = 0
  let lastband  = -1
  let lastfmid  = 0
  let lastfnow  = 0
  let lastvset  = 0
  let lastrail  = 0
  let lastservo = 0
  while started = 0
    alterparam bstart = $&band
    alterparam vstart = $&vset
    alterparam railic = $&rail
    alterparam servoic = $&servo
    alterparam tcode = $&code
    reset
    if pass = 1
      option temp = $&tdrift
    end
    delete all
    stop when time = $&tprobe
    alter @vcmp[pwl] = [ 0 0 1u 0 ]
    let tend = when[steps - 1] + hold + 101n
    tran 20p $&tend 0 20p

    let tfrom = tprobe - 12n
    meas tran tcyc trig v(osc) val=$&mid td=$&tfrom rise=1 targ v(osc) val=$&mid td=$&tfrom rise=9
    meas tran railnow avg v(xring.rail) from=8n to=$&tprobe
    meas tran servonow avg v(xring.vdcc) from=8n to=$&tprobe
    meas tran vmidnow avg v(vmid) from=8n to=$&tprobe
    let fnow = 8/tcyc/1e6
    let fmid = fnow*(1 + gain*(vmidnow - vset))

    * The search counts at vmid and keeps the nearer of two neighbours. A
    * step back to the band counted just before compares the two counts
    * instead, as the search's last choice does, and fixes the band. A step
    * back takes vctl from that band's own count and its rail and servo
    * levels, so it is not counted again at a vctl that the other band's count
    * and the ratio put off. The drift case keeps the band of its trim.
    let step = 0
    let back = 0
    if (pass eq 0) & (bandfixed eq 0)
      if band < 15
        if fmid > 2000/(1 + ratio[band])
          let step = 1
        end
      end
      if band > 0
        if fmid < 2000/(1 + 1/ratio[band - 1])
          let step = -1
        end
      end
      if (step ne 0) & ((band + step) eq lastband)
        if abs(fmid - 1000) le abs(lastfmid - 1000)
          let step = 0
        else
          let back = 1
        end
        let const.bandfixed = 1
      end
    end
    let fband = fnow
    if step = 1
      let fband = fnow*ratio[band]
    end
    if step = -1
      let fband = fnow/ratio[band - 1]
    end
    let vnew = vset + (1000/fband - 1)/gain
    let backrail  = lastrail
    let backservo = lastservo
    if back
      let vnew = lastvset + (1000/lastfnow - 1)/gain
    end
    let const.lastband  = band
    let const.lastfmid  = fmid
    let const.lastfnow  = fnow
    let const.lastvset  = vset
    let const.lastrail  = railnow
    let const.lastservo = servonow
    let vnew = vnew - (vnew - 1.25)*(vnew gt 1.25)
    let vnew = vnew - (vnew - 0.45)*(vnew lt 0.45)
    let redo = (step ne 0) | (abs(railnow - rail) gt 0.02) | (abs(servonow - servo) gt 0.02) | (abs(vnew - vset) gt 0.03)
    if redo & (tries ge 3)
      let step = 0
      let vnew = vset + (1000/fnow - 1)/gain
      let vnew = vnew - (vnew - 1.25)*(vnew gt 1.25)
      let vnew = vnew - (vnew - 0.45)*(vnew lt 0.45)
    end
    echo "pass $&pass start $&tries band $&band vctl $&vset f_mhz $&fnow f_vmid_mhz $&fmid rail $&railnow servo $&servonow band_step $&step vctl_next $&vnew"
    let const.probes = probes + 1
    let const.tries  = tries + 1
    if redo & (tries < 4)
      let const.band  = band + step
      let const.vset  = vnew
      let const.rail  = railnow
      let const.servo = servonow
      if back
        let const.rail  = backrail
        let const.servo = backservo
      end
      destroy all
    else
      let const.started = 1
      let const.vset = vnew
      alter vvctl dc = $&vnew
    end
  end

  * Decisions
  * Each decision is scheduled from the last code step (tstep). boundup and
  * bounddown bound what the steps moving up and down can still move, and
  * boundrule is the rule's bound without spread, all at tstep. The full wait
  * is the rule's, or longer where an early decision left an earlier step's
  * residual above the schedule's worst. The drift case tracks from its
  * second decision, so its waits are taken from the tracking part.
  let weight     = 32
  let first      = -1
  let done       = 0
  let moves      = 0
  let counted    = 0
  let pinned     = 0
  let unfinished = 0
  let lastmove   = -1
  let tstep      = trel
  let boundup    = 0
  let bounddown  = start
  let boundrule  = start
  let tprev      = 0
  let early      = 0
  let earlyworst = 1000
  let missed     = 0
  let reads      = vector(18)
  let reads      = 0.1 + 0.05*reads
  let n = 0
  while done = 0
    let k = n
    if (search = 0) & (n > 0)
      let k = n + 5
    end
    let tfull = tstep + fullwait[k]
    let tcap  = tstep + tau*ln(boundrule/worst)
    if tcap > tfull
      let tfull = tcap
    end
    let tfirst = tstep
    if n ge search
      if n > 0
        let tfirst = tprev + window
        if tfull < tprev + trackgap
          let tfull = tprev + trackgap
        end
      end
    end

    * early reads
    let taken = 0
    let spare = 0
    let diff  = 0
    let tdec  = tfull
    let m = 0
    while m < length(reads)
      if taken = 0
        let tcheck = tstep + reads[m]*(tfull - tstep)
        if (n = 0) & (reads[m] < 0.3)
          let tcheck = tfull
        end
        if tcheck < tfirst
          let tcheck = tfirst
        end
        let tlast = time[length(time) - 1]
        if (tcheck < tfull - 2n) & (tcheck > tlast + 100p)
          stop when time = $&tcheck
          resume
          let tnow  = time[length(time) - 1]
          let diff  = (v(xqsense.xor_avg)[length(time) - 1] - v(xqsense.xnor_avg)[length(time) - 1])/(degv*supply/1.8)
          let decay = exp(-(tnow - tstep)/tau)
          let spare = diff - bounddown*decay - offset
          if -diff - boundup*decay - offset > spare
            let spare = -diff - boundup*decay - offset
          end
          if spare > 0
            let taken = 1
            let tdec  = tnow + 100p
          end
        end
      end
      let m = m + 1
    end

    * difference as the comparator is clocked
    let atdec = diff
    let tlast = time[length(time) - 1]
    if (taken = 0) & (tdec - 100p > tlast + 100p)
      let tcheck = tdec - 100p
      stop when time = $&tcheck
      resume
      let atdec = (v(xqsense.xor_avg)[length(time) - 1] - v(xqsense.xnor_avg)[length(time) - 1])/(degv*supply/1.8)
    end

    let edge1 = tdec + 200p
    let edge2 = tdec + hold
    let edge3 = tdec + hold + 200p
    alter @vcmp[pwl] = [ 0 0 $&tdec 0 $&edge1 $&supply $&edge2 $&supply $&edge3 0 ]
    stop when time = $&edge2
    resume

    let late = v(iq_late)[length(time) - 1] gt mid
    if taken
      let early = early + 1
      if spare < earlyworst
        let earlyworst = spare
      end
      if late ne (diff gt 0)
        let missed = missed + 1
      end
    end
    if n = 0
      let tfrom = tdec - 12n
      meas tran tcyc trig v(osc) val=$&mid td=$&tfrom rise=1 targ v(osc) val=$&mid td=$&tfrom rise=9
      let ffirst = 8/tcyc/1e6
      if pass = 0
        wrdata quad_untrimmed.txt v(iq_i) v(iq_q)
      end
    end
    let oldcode = code

    * search: a late Q drops the bit under trial
    if n < search
      let code = code - weight*late
      let weight = weight/2
      let code = code + floor(weight)
      let counted = counted + 1
    else

      * Tracking moves a code after four net decisions one way. With the part
      * settled and the code unchanged those four decisions are the same, so
      * one is simulated and counted four times.
      if first < 0
        let first = late
      end
      if late ne first
        let done = 1
        let counted = counted + 1
      else
        let pinned = ((code eq 0) & (late eq 1)) | ((code eq 63) & (late eq 0))
        if pinned | (n ge steps - 1)
          let done = 1
          let counted = counted + 1
          let unfinished = 1 - pinned
        else
          let code = code + 1 - 2*late
          let moves = moves + 1
          let counted = counted + 4
          let lastmove = tdec + hold
        end
      end
    end
    let rest = code
    let b = 0
    while b < 6
      let level = (rest - 2*floor(rest/2))*supply
      alter vt$&b dc = $&level
      let rest = floor(rest/2)
      let b = b + 1
    end
    echo "pass $&pass decision $&n at $&tdec late $&late code $&code early $&taken diff_deg $&diff spare_deg $&spare read_deg $&atdec"

    * bounds at the new step
    * The comparator's kickback moves the difference against its decision by
    * up to 0.2 deg, which the averagers then return on tau.
    let tmove = tdec + hold
    if code ne oldcode
      let decay     = exp(-(tmove - tstep)/tau)
      let stepsize  = abs(code - oldcode)*codestep
      let boundup   = boundup*decay + spread*stepsize*(code gt oldcode)
      let bounddown = bounddown*decay + spread*stepsize*(code lt oldcode)
      let boundrule = boundrule*decay + stepsize
      let tstep     = tmove
    end
    let grow      = exp((tmove - tstep)/tau)
    let boundup   = boundup + kick*late*grow
    let bounddown = bounddown + kick*(1 - late)*grow
    let tprev = tdec
    let n = n + 1
  end
  if pass = 0
    echo "early_decisions = $&early"
    echo "early_spare_deg = $&earlyworst"
    echo "early_missed = $&missed"
  else
    echo "drift_early_decisions = $&early"
    echo "drift_early_spare_deg = $&earlyworst"
    echo "drift_early_missed = $&missed"
  end

  * frequency over the measuring window
  let tnow = time[length(time) - 1]
  let tfrom = tnow - 12n
  meas tran tcyc trig v(osc) val=$&mid td=$&tfrom rise=1 targ v(osc) val=$&mid td=$&tfrom rise=9
  let fosc = 8/tcyc/1e6
  if pass = 0
    wrdata quad_trimmed.txt v(iq_i) v(iq_q)
    if lastmove > 0
      echo "turn $&lastmove" >> quad_windows.txt
    end
    echo "trim_code = $&code"
    echo "trim_band = $&band"
    echo "trim_vctl = $&vset"
    echo "fosc_first_mhz = $&ffirst"
    echo "fosc_mhz = $&fosc"
    echo "track_moves = $&moves"
    echo "track_decisions = $&counted"
    echo "track_pinned = $&pinned"
    echo "track_unfinished = $&unfinished"
  else
    wrdata quad_drift.txt v(iq_i) v(iq_q)
    if lastmove > 0
      echo "drift_turn $&lastmove" >> quad_windows.txt
    end
    echo "drift_code = $&code"
    echo "drift_vctl = $&vset"
    echo "drift_fosc_first_mhz = $&ffirst"
    echo "drift_fosc_mhz = $&fosc"
    echo "drift_track_moves = $&moves"
    echo "drift_track_pinned = $&pinned"
    echo "drift_track_unfinished = $&unfinished"
  end
  let const.code = code
  destroy all
  let pass = pass + 1
end
echo "start_runs = $&probes"
.endc
.end
