div2 bench: divide-by-2 phases, edges and high times
* -----------------------------------------------------------------------------
* div2.sp              divide-by-2 alone with replica phase loads
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Case
* -----------------------------------------------------------------------------
.param fosc  = 1000
.param tper  = {1u/fosc}
.param trst  = 2n
.param tstop = {trst + 20*tper}

* -----------------------------------------------------------------------------
* Supply, clocks and reset
* -----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vdiv  vddd  0 {vdd}
vclk  clks  0 pulse(0 {vdd} {tper/4} 40p 40p {tper/2 - 40p} {tper})
vclkb clkbs 0 pulse({vdd} 0 {tper/4} 40p 40p {tper/2 - 40p} {tper})
rclk  clks  clk  200
rclkb clkbs clkb 200
vrst  rsts  0 pwl(0 {vdd} {trst} {vdd} {trst + 100p} 0)
rrst  rsts  rst  200
vper  per   0 {tper}

xdiv2 vddd 0 clk clkb rst ph0 ph1 ph2 ph3 div2

* -----------------------------------------------------------------------------
* Loads: buffer input, selector inputs with no line selected, former gates
* -----------------------------------------------------------------------------
.subckt bufload vdd vss in
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0.26 nrs=0.26
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
cout out vss 8f
.ends
.subckt formerload vdd vss in
xs vss in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 nf=1
xn vss in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
.ends
xpsel vdd 0 ph0 ph1 ph2 ph3 0 0 0 0 sel psel
csel sel 0 20f
xb0 vdd 0 ph0 bufload
xb1 vdd 0 ph1 bufload
xb2 vdd 0 ph2 bufload
xb3 vdd 0 ph3 bufload
xf0 vdd 0 ph0 formerload
xf1 vdd 0 ph1 formerload
xf2 vdd 0 ph2 formerload
xf3 vdd 0 ph3 formerload
cw0 ph0 0 3f
cw1 ph1 0 3f
cw2 ph2 0 3f
cw3 ph3 0 3f

.tran {tper/100} {tstop}

* -----------------------------------------------------------------------------
* Measurements over eight cycles after the first ten clock periods
* -----------------------------------------------------------------------------
.control
run
let tp = v(per)[0]
let t0 = 2n + 10*tp
let h0 = 0
let h1 = 0
let h2 = 0
let h3 = 0
let j = 1
while j <= 4
  meas tran c0 when v(clk)=0.9 rise=$&j td=$&t0 > /dev/null
  meas tran a0 when v(ph0)=0.9 rise=1 td=$&c0 > /dev/null
  meas tran b0 when v(ph0)=0.9 fall=1 td=$&a0 > /dev/null
  meas tran a1 when v(ph1)=0.9 rise=1 td=$&a0 > /dev/null
  meas tran b1 when v(ph1)=0.9 fall=1 td=$&a1 > /dev/null
  meas tran a2 when v(ph2)=0.9 rise=1 td=$&c0 > /dev/null
  meas tran b2 when v(ph2)=0.9 fall=1 td=$&a2 > /dev/null
  meas tran a3 when v(ph3)=0.9 rise=1 td=$&c0 > /dev/null
  meas tran b3 when v(ph3)=0.9 fall=1 td=$&a3 > /dev/null
  let h0 = h0 + (b0 - a0)/4
  let h1 = h1 + (b1 - a1)/4
  let h2 = h2 + (b2 - a2)/4
  let h3 = h3 + (b3 - a3)/4
  let j = j + 1
end
meas tran cx when v(clk)=0.9 rise=1 td=$&t0 > /dev/null
meas tran rx when v(ph0)=0.9 rise=1 td=$&cx > /dev/null
meas tran fx when v(ph0)=0.9 fall=1 td=$&cx > /dev/null
let ck = cx
if rx > fx
  let ck = cx + tp
end
meas tran rz when v(ph0)=0.9 rise=1 td=$&ck > /dev/null
meas tran cf when v(clk)=0.9 fall=1 td=$&ck > /dev/null
meas tran sz when v(ph1)=0.9 rise=1 td=$&cf > /dev/null
meas tran cz when v(clk)=0.9 rise=1 td=$&rz > /dev/null
meas tran fz when v(ph0)=0.9 fall=1 td=$&cz > /dev/null
let t1 = t0 + 8*tp
meas tran pw avg i(vdiv) from=$&t0 to=$&t1 > /dev/null

let p0_rise_ps = (rz - ck)*1e12
let p0_fall_ps = (fz - cz)*1e12
let p90_rise_ps = (sz - cf)*1e12
let p0_high_ps = h0*1e12
let p90_high_ps = h1*1e12
let p180_high_ps = h2*1e12
let p270_high_ps = h3*1e12
let iq_high_diff_ps = (h0 - h1)*1e12
let duty_p0_pct = 100*h0/(2*tp)
let power_uw = -pw*v(vddd)[0]*1e6
echo "p0_rise_ps = $&p0_rise_ps"
echo "p0_fall_ps = $&p0_fall_ps"
echo "p90_rise_ps = $&p90_rise_ps"
echo "p0_high_ps = $&p0_high_ps"
echo "p90_high_ps = $&p90_high_ps"
echo "p180_high_ps = $&p180_high_ps"
echo "p270_high_ps = $&p270_high_ps"
echo "iq_high_diff_ps = $&iq_high_diff_ps"
echo "duty_p0_pct = $&duty_p0_pct"
echo "power_uw = $&power_uw"
.endc
.end
