dtrim bench: high time of clk against trim code at tt
* =============================================================================
* dtrim.sp             duty trim step, range and splitter skew
* =============================================================================
.param period=1n edge=60p

* supplies
vddt  vddt  0 {vdd}
vdrv  vdrv  0 {vdd}

* 1 GHz drive through 200 ohm, shaped like the ring output
vsrc  src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
rsrc  src osc 200
cosc  osc 0 5f

* trim code and loads
vt0   t0 0 0
vt1   t1 0 0
vt2   t2 0 0
vt3   t3 0 0
vt4   t4 0 0
vt5   t5 0 {vdd}
xtrim vddt 0 osc t0 t1 t2 t3 t4 t5 clk clkb dtrim
cclk  clk  0 20f
cclkb clkb 0 20f

.control
op
let supply = v(vdrv)
setplot const
let vsup  = op1.supply
let high  = vector(64)
let skew_rise_ps = 0
let skew_fall_ps = 0
let p_trim_uw = 0
let code  = 0
while code < 64
  let rest = code
  let bit  = 0
  while bit < 6
    let level = (rest - 2*floor(rest/2)) * vsup
    alter vt$&bit dc = $&level
    let rest = floor(rest/2)
    let bit  = bit + 1
  end
  tran 5p 8n 0 5p
  meas tran t_rise when v(clk)=0.9 rise=1 td=5n
  meas tran t_fall when v(clk)=0.9 fall=1 td=5n
  if t_fall < t_rise
    meas tran t_fall when v(clk)=0.9 fall=2 td=5n
  end
  let high[code] = (t_fall - t_rise)*1e12
  if code = 32
    meas tran tb_fall when v(clkb)=0.9 fall=1 td=5n
    meas tran tb_rise when v(clkb)=0.9 rise=1 td=5n
    if tb_rise < tb_fall
      meas tran tb_rise when v(clkb)=0.9 rise=2 td=5n
    end
    meas tran iavg avg i(vddt) from=5n to=7n
    let skew_rise_ps = (t_rise - tb_fall)*1e12
    let skew_fall_ps = (t_fall - tb_rise)*1e12
    let p_trim_uw = -iavg*vsup*1e6
  end
  let h = high[code]
  echo code $&code high_ps $&h
  destroy all
  let code = code + 1
end

* figures
let duty_mid_pct     = high[32]/10
let trim_step_ps     = (high[48] - high[16])/32
let trim_range_lo_ps = high[0] - high[32]
let trim_range_hi_ps = high[63] - high[32]
let step_min_ps = 1000
let step_max_ps = -1000
let code = 0
while code < 63
  let step = high[code + 1] - high[code]
  if step < step_min_ps
    let step_min_ps = step
  end
  if step > step_max_ps
    let step_max_ps = step
  end
  let code = code + 1
end
echo duty_mid_pct = $&duty_mid_pct
echo trim_step_ps = $&trim_step_ps
echo trim_range_lo_ps = $&trim_range_lo_ps
echo trim_range_hi_ps = $&trim_range_hi_ps
echo step_min_ps = $&step_min_ps
echo step_max_ps = $&step_max_ps
echo skew_rise_ps = $&skew_rise_ps
echo skew_fall_ps = $&skew_fall_ps
echo p_trim_uw = $&p_trim_uw
.endc
.end
