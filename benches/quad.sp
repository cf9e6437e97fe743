quad bench: I/Q spacing and duty at 500 MHz after the sensor's own trim search
* =============================================================================
* quad.sp              ring to spines, trim search on the sensor
* =============================================================================

* -----------------------------------------------------------------------------
* Case
* -----------------------------------------------------------------------------
* bstart and vstart start the ring near 1000 MHz at each corner, and the run
* corrects both as the loop would. A tdrift other than 999 moves the part to
* that temperature after the search, where the trim follows by single codes.
.param bstart = {vdd < 1.75 ? 0 : vdd > 1.85 ? 8 : 3}
.param vstart = 0.85
.param kcode  = 8
.param tdrift = 999
.csparam bstart = {bstart}
.csparam vstart = {vstart}
.csparam tdrift = {tdrift}
.csparam supply = {vdd}

* Decisions wait until the averagers have settled to within settled degrees
* on their slow time constant tau, read from the qsense bench with a tenth
* added. The drift case takes the slow values, because its tracking runs at
* 125 C. codestep is the trim's largest step at 500 MHz.
.param tau      = {vdd < 1.75 || tdrift < 999 ? 18n : 12n}
.param codestep = 0.6
.param settled  = 0.1
.param tfirst   = {vdd < 1.75 || tdrift < 999 ? 135n : 100n}
.param hold     = 5n
.csparam tau      = {tau}
.csparam codestep = {codestep}
.csparam settled  = {settled}
.csparam tfirst   = {tfirst}
.csparam hold     = {hold}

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
* cmp_clk gets one pulse a decision, as from the logic, and each later pulse
* is placed by the run. The pulse is high for hold, a quarter of the logic's
* reference period, and the code moves as it falls.
ven  ensrc  0 {vdd}
ren  ensrc  en 1k
vrst rstsrc 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
rrst rstsrc div_rst 1k
vcmp cmpsrc 0 pwl(0 0 {tfirst} 0 {tfirst + 200p} {vdd} {tfirst + hold} {vdd} {tfirst + hold + 200p} 0)
rcmp cmpsrc cmp_clk 1k

vb0 b0s 0 {vdd * bit(bstart, 0)}
vb1 b1s 0 {vdd * bit(bstart, 1)}
vb2 b2s 0 {vdd * bit(bstart, 2)}
vb3 b3s 0 {vdd * bit(bstart, 3)}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
vt5 t5s 0 {vdd}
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

* Averagers start at their level for 90 degrees, so the first decision sees
* the untrimmed error grow from zero and never crosses it.
.ic v(xqsense.xor_avg1)={0.453*vdd}  v(xqsense.xor_avg2)={0.453*vdd}  v(xqsense.xor_avg)={0.453*vdd}
.ic v(xqsense.xnor_avg1)={0.453*vdd} v(xqsense.xnor_avg2)={0.453*vdd} v(xqsense.xnor_avg)={0.453*vdd}

* ring1 starts low, so the transient does not start from the ring's
* metastable point, where the operating point hung at ff, -40 C with the
* duty servo and some mismatch samples. The bias's timer starts empty, as at
* en's rise, so its bypass is closed when the held ring starts and takes out
* the step of the fixed tail's gate charge. With the timer full, i_osc stood
* about 0.1 V high and the ring ran about 15 % fast for the whole run.
.ic v(xring.ring1)=0 v(xbias.n_tm)=0

.save v(osc) v(iq_i) v(iq_q) v(iq_late)
.options klu

.control
set wr_singlescale
set wr_vecnames

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* div_rst is held until the ring has run for some cycles, because a
* divide-by-2 released before its clock starts can stay in a state that does
* not divide. While it is held the XOR is high, so tfirst also waits until
* that false step and the untrimmed error have settled to within settled.
* Every later decision waits until the step that the code made before it has
* settled to within settled degrees, on the averagers' slow pole tau.
let mid     = supply/2
let window  = 23n
let tracks  = 40

let fixes = vector(3)
let fixes[0] = 30n
let fixes[1] = 38n
let fixes[2] = 46n

let search = vector(6)
let search[0] = tfirst
let tnow = tfirst
let move = 32
let n = 1
while n < 6
  let move = move/2
  let tnow = tnow + hold + tau*ln(move*codestep/settled)
  let search[n] = tnow
  let n = n + 1
end

let gap = hold + tau*ln(codestep/settled)
let track = vector(tracks)
let n = 0
while n < tracks
  let track[n] = tfirst + n*gap
  let n = n + 1
end

let band   = bstart
let vset   = vstart
let code   = 32
let weight = 32
let passes = 1
if tdrift < 999
  let passes = 2
end

* -----------------------------------------------------------------------------
* Search at the corner temperature, then tracking at tdrift
* -----------------------------------------------------------------------------
let pass = 0
while pass < passes
  if pass = 0
    let decide = search
  else
    destroy all
    delete all
    option temp = $&tdrift
    let decide = track
    let tpulse = tfirst
    let edge1 = tpulse + 200p
    let edge2 = tpulse + hold
    let edge3 = tpulse + hold + 200p
    alter @vcmp[pwl] = [ 0 0 $&tpulse 0 $&edge1 $&supply $&edge2 $&supply $&edge3 0 ]
  end
  let steps = length(decide)
  let tend = decide[steps - 1] + hold + window
  let n = 0
  while n < 3
    let t = fixes[n]
    stop when time = $&t
    let n = n + 1
  end
  let n = 0
  while n < steps
    let t = decide[n] + hold
    stop when time = $&t
    let n = n + 1
  end
  tran 20p $&tend 0 20p

  * frequency corrections as the loop would make them
  let n = 0
  while n < 3
    let tlast = fixes[n] - 6n
    meas tran tcyc trig v(osc) val=$&mid td=$&tlast rise=1 targ v(osc) val=$&mid td=$&tlast rise=4
    let fnow = 3/tcyc/1e6
    let vneed = vset + (1000/fnow - 1)/0.18
    if vneed > 1.2 | vneed < 0.5
      let band = band + (fnow gt 1000) - (fnow lt 1000)
      let band = band*(band ge 0)
      let band = band - (band - 15)*(band gt 15)
      let vset = 0.85
    else
      let vset = vneed
    end
    let rest = band
    let b = 0
    while b < 4
      let level = (rest - 2*floor(rest/2))*supply
      alter vb$&b dc = $&level
      let rest = floor(rest/2)
      let b = b + 1
    end
    alter vvctl dc = $&vset
    echo "pass $&pass fix $&n f_mhz $&fnow band $&band vctl $&vset"
    resume
    let n = n + 1
  end

  * binary search MSB first, or single codes until the sensor turns
  let first = -1
  let turned = 0
  let n = 0
  while n < steps
    let last = length(time) - 1
    let late = v(iq_late)[last] gt mid
    if pass = 0
      if n = 0
        wrdata quad_untrimmed.txt v(iq_i) v(iq_q)
      end
      let code = code - weight*late
      let weight = weight/2
      let code = code + floor(weight)
    else
      if first < 0
        let first = late
      end
      if turned = 0
        let pinned = ((code eq 0) & (late eq 1)) | ((code eq 63) & (late eq 0))
        let code = code + 1 - 2*late
        let code = code*(code ge 0)
        let code = code - (code - 63)*(code gt 63)
        let turned = (late ne first) | pinned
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

    * the loop keeps correcting vctl while the trim runs
    let tlast = decide[n] - 6n
    meas tran tcyc trig v(osc) val=$&mid td=$&tlast rise=1 targ v(osc) val=$&mid td=$&tlast rise=4
    let fnow = 3/tcyc/1e6
    let vset = vset + (1000/fnow - 1)/0.18
    let vset = vset - (vset - 1.25)*(vset gt 1.25)
    let vset = vset - (vset - 0.45)*(vset lt 0.45)
    alter vvctl dc = $&vset
    echo "pass $&pass decision $&n late $&late code $&code f_mhz $&fnow vctl $&vset"

    * next comparator pulse, or the measuring window once tracking has turned
    * or is pinned at an end code
    if turned
      let tend = decide[n] + hold + window
      let now = decide[n] + hold
      let k = n + 1
      while now < tend
        resume
        let now = time[length(time) - 1]
        if k ge steps
          let now = tend
        end
        let k = k + 1
      end
      let tend = time[length(time) - 1]
      let n = steps
    else
      if n < steps - 1
        let tpulse = decide[n + 1]
        let edge1 = tpulse + 200p
        let edge2 = tpulse + hold
        let edge3 = tpulse + hold + 200p
        alter @vcmp[pwl] = [ 0 0 $&tpulse 0 $&edge1 $&supply $&edge2 $&supply $&edge3 0 ]
      end
      resume
    end
    let n = n + 1
  end

  let tfin = tend - 20n
  meas tran tcyc trig v(osc) val=$&mid td=$&tfin rise=1 targ v(osc) val=$&mid td=$&tfin rise=11
  let fosc = 10/tcyc/1e6
  if pass = 0
    wrdata quad_trimmed.txt v(iq_i) v(iq_q)
    echo "trim_code = $&code"
    echo "fosc_mhz = $&fosc"
  else
    wrdata quad_drift.txt v(iq_i) v(iq_q)
    echo "drift_code = $&code"
    echo "drift_fosc_mhz = $&fosc"
  end
  let pass = pass + 1
end
.endc
.end
