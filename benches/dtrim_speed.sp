dtrim_speed bench: duty trim at the ring's fastest clock, every code
* =============================================================================
* dtrim_speed.sp       clk toggling at band 0 with vctl at the supply
* =============================================================================

* -----------------------------------------------------------------------------
* Case
* -----------------------------------------------------------------------------
.csparam supply = {vdd}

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

.save v(osc) v(clk)
.options klu

.control
let mid = supply/2
let settle = 20n
let dwell = 2n
let tend = settle + 64*dwell

* -----------------------------------------------------------------------------
* Every code at band 0 with vctl at the supply
* -----------------------------------------------------------------------------
* vctl starts at 0.85 V and steps to the supply, because the operating point
* with vctl at the supply does not converge at ff, -40 C.
stop when time = 1n
let code = 0
while code < 64
  let t = settle + code*dwell
  stop when time = $&t
  let code = code + 1
end
tran 20p $&tend 0 20p

alter vvctl dc = $&supply
resume
let code = 0
while code < 64
  let rest = code
  let b = 0
  while b < 6
    let level = (rest - 2*floor(rest/2))*supply
    alter vt$&b dc = $&level
    let rest = floor(rest/2)
    let b = b + 1
  end
  resume
  let code = code + 1
end

* -----------------------------------------------------------------------------
* clk must rise twice within 2.5 periods at every code
* -----------------------------------------------------------------------------
let tf = settle - 3n
meas tran fcy trig v(osc) val=$&mid td=$&tf rise=1 targ v(osc) val=$&mid td=$&tf rise=3
let fperiod = fcy/2
let fast_mhz = 1e-6/fperiod
let fast_fail_codes = 0
let code = 0
while code < 64
  let t = settle + code*dwell + 0.3n
  let t2 = t + 2.5*fperiod
  let fr2 = 1
  meas tran fr2 when v(clk)=$&mid rise=2 td=$&t
  let fast_fail_codes = fast_fail_codes + (fr2 gt t2)
  let ok = fr2 le t2
  echo "fast code $&code toggles $&ok"
  let code = code + 1
end

echo "fast_mhz = $&fast_mhz"
echo "fast_fail_codes = $&fast_fail_codes"
.endc
.end
