ring bench: band table and oscillator gain at tt
* =============================================================================
* ring.sp              band table and oscillator gain
* =============================================================================
.param vctl0=0.85

* supplies
vddo  vddo  0 pwl(0 0 0.5n {vdd})
vddt  vddt  0 {vdd}
vbias vbias 0 {vdd}
iosc  vbias iosc 10u

* oscillator with its dtrim load at code 32
vctl  vctl 0 {vctl0}
vb0   b0 0 0
vb1   b1 0 0
vb2   b2 0 0
vb3   b3 0 0
xring vddo 0 vctl iosc b0 b1 b2 b3 osc ring
xtrim vddt 0 osc tlow tlow tlow tlow tlow thigh clk clkb dtrim
vtlow  tlow  0 0
vthigh thigh 0 {vdd}
cwire osc  0 5f
cclk  clk  0 20f
cclkb clkb 0 20f

.control
op
let supply = v(vbias)
setplot const
let vsup  = op1.supply
let vset  = vector(5)*0.2 + 0.45
let freq  = vector(80)

* band sweep
let band = 0
while band < 16
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  alter vb0 dc = $&bit0 * $&vsup
  alter vb1 dc = $&bit1 * $&vsup
  alter vb2 dc = $&bit2 * $&vsup
  alter vb3 dc = $&bit3 * $&vsup
  let point = 0
  while point < 5
    let v = vset[point]
    alter vctl dc = $&v
    tran 10p 19n 0 10p
    meas tran tcycle trig v(osc) val=0.9 td=5n rise=1 targ v(osc) val=0.9 td=5n rise=9
    let freq[5*band + point] = 8/tcycle/1e6
    destroy all
    let point = point + 1
  end
  let f0 = freq[5*band]
  let f1 = freq[5*band + 1]
  let f2 = freq[5*band + 2]
  let f3 = freq[5*band + 3]
  let f4 = freq[5*band + 4]
  echo band $&band f_mhz $&f0 $&f1 $&f2 $&f3 $&f4
  let band = band + 1
end

* window ends and overlap
* Overlap of bands b and b+1 is the slower band's top (1.25 V) over the
* faster band's bottom (0.45 V), relative to that bottom.
let fmin_mhz = freq[75]
let fmax_mhz = freq[4]
let overlap_pct = 1000
let band = 0
while band < 15
  let f_lo = freq[5*band]
  let f_hi = freq[5*band + 9]
  let gap = 100*(f_hi - f_lo)/f_lo
  if gap < overlap_pct
    let overlap_pct = gap
  end
  let band = band + 1
end

* local gain over each 0.2 V segment
let kvco_min_pct_per_v = 1000
let kvco_max_pct_per_v = 0
let index = 0
while index < 80
  if index - 5*floor(index/5) < 4
    let fa = freq[index]
    let fb = freq[index + 1]
    let gain = 100*(fb - fa)/0.2/(0.5*(fa + fb))
    if gain < kvco_min_pct_per_v
      let kvco_min_pct_per_v = gain
    end
    if gain > kvco_max_pct_per_v
      let kvco_max_pct_per_v = gain
    end
  end
  let index = index + 1
end

* bands nearest 800 and 1000 MHz at 0.85 V
let band_800 = 0
let band_1000 = 0
let band = 0
while band < 16
  let f = freq[5*band + 2]
  let best = freq[5*band_800 + 2]
  if abs(f - 800) < abs(best - 800)
    let band_800 = band
  end
  let best = freq[5*band_1000 + 2]
  if abs(f - 1000) < abs(best - 1000)
    let band_1000 = band
  end
  let band = band + 1
end
let f_800_mhz = freq[5*band_800 + 2]
let f_1000_mhz = freq[5*band_1000 + 2]
let kvco_800_mhz_per_v = (freq[5*band_800 + 3] - freq[5*band_800 + 1])/0.4
let kvco_1000_mhz_per_v = (freq[5*band_1000 + 3] - freq[5*band_1000 + 1])/0.4

* supply current near 1 GHz
let bit0 = band_1000 - 2*floor(band_1000/2)
let bit1 = floor(band_1000/2) - 2*floor(band_1000/4)
let bit2 = floor(band_1000/4) - 2*floor(band_1000/8)
let bit3 = floor(band_1000/8)
alter vb0 dc = $&bit0 * $&vsup
alter vb1 dc = $&bit1 * $&vsup
alter vb2 dc = $&bit2 * $&vsup
alter vb3 dc = $&bit3 * $&vsup
alter vctl dc = 0.85
tran 10p 19n 0 10p
meas tran tcycle trig v(osc) val=0.9 td=5n rise=1 targ v(osc) val=0.9 td=5n rise=9
meas tran iavg avg i(vddo) from=5n to=19n
meas tran osc_rise when v(osc)=0.9 rise=1 td=10n
meas tran osc_fall when v(osc)=0.9 fall=1 td=10n
meas tran clk_rise when v(clk)=0.9 rise=1 td=10n
meas tran clk_fall when v(clk)=0.9 fall=1 td=10n
let i_ring_ua = -1e6*iavg
let f_ring_mhz = 8/tcycle/1e6
let period = tcycle/8
let osc_duty_pct = 100*((osc_fall - osc_rise)/period - floor((osc_fall - osc_rise)/period))
let clk_duty_pct = 100*((clk_fall - clk_rise)/period - floor((clk_fall - clk_rise)/period))

echo fmin_mhz = $&fmin_mhz
echo fmax_mhz = $&fmax_mhz
echo overlap_pct = $&overlap_pct
echo kvco_min_pct_per_v = $&kvco_min_pct_per_v
echo kvco_max_pct_per_v = $&kvco_max_pct_per_v
echo band_800 = $&band_800
echo f_800_mhz = $&f_800_mhz
echo kvco_800_mhz_per_v = $&kvco_800_mhz_per_v
echo band_1000 = $&band_1000
echo f_1000_mhz = $&f_1000_mhz
echo kvco_1000_mhz_per_v = $&kvco_1000_mhz_per_v
echo i_ring_ua = $&i_ring_ua
echo f_ring_mhz = $&f_ring_mhz
echo osc_duty_pct = $&osc_duty_pct
echo clk_duty_pct = $&clk_duty_pct
.endc
.end
