obuf output buffer into the clock spine
* ============================================================================
* obuf.sp              output buffer into 200 fF of spine at 500 MHz
* ============================================================================

.param period=2n edge=60p

* supplies
vdrv  vddd 0 {vdd}
vbuf  vddb 0 {vdd}
vss   vss  0 0

* 500 MHz source through 200 ohm
vsrc  src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rsrc  src drv 200

* div2-like phase driver and the rest of the phase load
xdp   phase drv vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1
xdn   phase drv vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1
xlp   psel_in phase vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1.1 nf=1
xln   psel_in phase vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
cphase phase 0 6f

* device under test
xdut  vddb vss phase out obuf

* dummy buffer on a lightly loaded output, as on p180 and p270
vdum  vddm 0 {vdd}
xdum  vddm vss phase dummy_out obuf
cdum  dummy_out 0 10f

* spine, two sections of 50 ohm and 100 fF, sensor input at the end
rsp1  out  sp1 50
csp1  sp1  0   100f
rsp2  sp1  sp2 50
csp2  sp2  0   100f
csense sp2 0   7f

.tran 2p 12n
.options maxstep=5p

.control
run

* thresholds from the corner supply
let supply = v(vddb)[0]
let lo  = 0.2*supply
let mid = 0.5*supply
let hi  = 0.8*supply

* edges at the spine end and at the buffer pin
meas tran rise_s     trig v(sp2) val=$&lo rise=4 targ v(sp2) val=$&hi rise=4
meas tran fall_s     trig v(sp2) val=$&hi fall=4 targ v(sp2) val=$&lo fall=4
meas tran rise_out_s trig v(out) val=$&lo rise=4 targ v(out) val=$&hi rise=4
meas tran fall_out_s trig v(out) val=$&hi fall=4 targ v(out) val=$&lo fall=4

* delay, phase to spine end
meas tran tplh_s trig v(phase) val=$&mid rise=4 targ v(sp2) val=$&mid rise=4
meas tran tphl_s trig v(phase) val=$&mid fall=4 targ v(sp2) val=$&mid fall=4

* high time, phase and spine end
meas tran hin_s  trig v(phase) val=$&mid rise=4 targ v(phase) val=$&mid fall=5
meas tran hout_s trig v(sp2)   val=$&mid rise=4 targ v(sp2)   val=$&mid fall=5

* buffer supply current over four periods
meas tran ibuf_a avg i(vbuf) from=4n to=12n
meas tran idum_a avg i(vdum) from=4n to=12n

let rise_ps      = rise_s*1e12
let fall_ps      = fall_s*1e12
let rise_out_ps  = rise_out_s*1e12
let fall_out_ps  = fall_out_s*1e12
let delay_ps     = (tplh_s + tphl_s)/2*1e12
let skew_ps      = (tplh_s - tphl_s)*1e12
let duty_in_pct  = hin_s/2e-9*100
let duty_out_pct = hout_s/2e-9*100
let i_obuf_ua    = -ibuf_a*1e6
let i_dummy_ua   = -idum_a*1e6
let p_four_mw    = 2*(i_obuf_ua + i_dummy_ua)*supply*1e-3
print rise_ps fall_ps rise_out_ps fall_out_ps delay_ps skew_ps duty_in_pct duty_out_pct i_obuf_ua i_dummy_ua p_four_mw
.endc
.end
