obuf bench: output buffers from the divide-by-2 into 200 fF spines at 500 MHz
* =============================================================================
* obuf.sp              buffer edges, duty and power into the spine
* =============================================================================

* -----------------------------------------------------------------------------
* Case
* -----------------------------------------------------------------------------
.param tper  = 1n
.param edge  = 60p
.param trel  = 2n
.param tmeas = 20n
.param tstop = 28n
.csparam tmeas = {tmeas}
.csparam tper = {tper}

* -----------------------------------------------------------------------------
* Supplies, clocks and reset
* -----------------------------------------------------------------------------
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}
vclk  clks  0 pulse(0 {vdd} {tper/4} {edge} {edge} {tper/2 - edge} {tper})
vclkb clkbs 0 pulse({vdd} 0 {tper/4} {edge} {edge} {tper/2 - edge} {tper})
rclk  clks  clk  200
rclkb clkbs clkb 200
vrst  rsts  0 pwl(0 {vdd} {trel} {vdd} {trel + 100p} 0)
rrst  rsts  div_rst 1k

* -----------------------------------------------------------------------------
* Divide-by-2 with its selector, former and counter at k = 8
* -----------------------------------------------------------------------------
xdiv2   vddd 0 clk clkb div_rst p0 p90 p180 p270 div2
xpsel   vddd 0 p0 p90 p180 p270 s0 s1 s2 s3 sel psel
xformer vddd 0 sel q1 q2 fb 0 0 0 vddd div_rst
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
* Buffers: I and Q into spines, dummies on p180 and p270
* -----------------------------------------------------------------------------
vbufi vddi 0 {vdd}
vbufq vddq 0 {vdd}
vbufd vddm 0 {vdd}
xbuf_i  vddi 0 p0   clk_i    obuf
xbuf_q  vddq 0 p90  clk_q    obuf
xbuf_d2 vddm 0 p180 dummy180 obuf
xbuf_d3 vddm 0 p270 dummy270 obuf
cw_d180 dummy180 0 20f
cw_d270 dummy270 0 20f

* spines in two sections, the sensor's input at the far end
rsi1 clk_i si1  25
csi1 si1   0    100f
rsi2 si1   iq_i 25
csi2 iq_i  0    100f
rsq1 clk_q sq1  25
csq1 sq1   0    100f
rsq2 sq1   iq_q 25
csq2 iq_q  0    100f
xqsense vddd 0 iq_i iq_q 0 iq_late qsense

.tran 20p {tstop} 0 20p

* -----------------------------------------------------------------------------
* Edges, delay and duty over four output periods
* -----------------------------------------------------------------------------
.control
run
let supply = v(vddb)[0]
let lo  = 0.2*supply
let mid = 0.5*supply
let hi  = 0.8*supply
let t0  = tmeas
let t1  = tmeas + 8*tper

meas tran rise_s trig v(iq_i) val=$&lo td=$&t0 rise=1 targ v(iq_i) val=$&hi td=$&t0 rise=1
meas tran fall_s trig v(iq_i) val=$&hi td=$&t0 fall=1 targ v(iq_i) val=$&lo td=$&t0 fall=1
meas tran a_in  when v(p0)=$&mid rise=1 td=$&t0
meas tran b_in  when v(p0)=$&mid fall=1 td=$&a_in
meas tran c_in  when v(p0)=$&mid rise=1 td=$&b_in
meas tran a_out when v(iq_i)=$&mid rise=1 td=$&a_in
meas tran b_out when v(iq_i)=$&mid fall=1 td=$&b_in
meas tran c_out when v(iq_i)=$&mid rise=1 td=$&c_in
meas tran aq_out when v(iq_q)=$&mid rise=1 td=$&a_out
meas tran bq_out when v(iq_q)=$&mid fall=1 td=$&aq_out
meas tran cq_out when v(iq_q)=$&mid rise=1 td=$&bq_out
meas tran ii avg i(vbufi) from=$&t0 to=$&t1
meas tran iq avg i(vbufq) from=$&t0 to=$&t1
meas tran id avg i(vbufd) from=$&t0 to=$&t1

let rise_ps      = rise_s*1e12
let fall_ps      = fall_s*1e12
let delay_ps     = ((a_out - a_in) + (b_out - b_in))/2*1e12
let skew_ps      = ((a_out - a_in) - (b_out - b_in))*1e12
let duty_in_pct  = 100*(b_in - a_in)/(c_in - a_in)
let duty_i_pct   = 100*(b_out - a_out)/(c_out - a_out)
let duty_q_pct   = 100*(bq_out - aq_out)/(cq_out - aq_out)
let i_obuf_ua    = -(ii + iq)/2*1e6
let i_dummy_ua   = -id/2*1e6
let p_four_mw    = -(ii + iq + id)*supply*1e3
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "skew_ps = $&skew_ps"
echo "duty_in_pct = $&duty_in_pct"
echo "duty_i_pct = $&duty_i_pct"
echo "duty_q_pct = $&duty_q_pct"
echo "i_obuf_ua = $&i_obuf_ua"
echo "i_dummy_ua = $&i_dummy_ua"
echo "p_four_mw = $&p_four_mw"
.endc
.end
