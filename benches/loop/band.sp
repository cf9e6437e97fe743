band: one band's tuning at five vctl steps, ring fed by the bias cell
* =============================================================================
* band.sp              one band's tuning curve for the loop bench
* =============================================================================
* The fixture is the ring bench's. The command that runs this deck adds the
* corner's models and cells, the band code bcode and the time step tmax.
.param tfirst = 40n
.param twin   = 23n
.param tset   = 15n
.param thold  = {twin + tset}
.param tstop  = {tfirst + 5*twin + 4*tset}

.func bit(n, i) {floor(n / pwr(2, i)) - 2 * floor(n / pwr(2, i + 1))}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddo  vddo 0 {vdd}
vddt  vddt 0 {vdd}
ven   ensrc 0 {vdd}
ren   ensrc en 1k
xbias vdda 0 en icp iosc vmid bias
xdcp  icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
cw_iosc iosc 0 10f
cw_vmid vmid 0 10f

* -----------------------------------------------------------------------------
* vctl in five steps from the filter side, band code from static sources
* -----------------------------------------------------------------------------
vvctl vctlsrc 0 pwl(0 0.45
+ {tfirst + twin} 0.45 {tfirst + twin + 1n} 0.65
+ {tfirst + twin + thold} 0.65 {tfirst + twin + thold + 1n} 0.85
+ {tfirst + twin + 2*thold} 0.85 {tfirst + twin + 2*thold + 1n} 1.05
+ {tfirst + twin + 3*thold} 1.05 {tfirst + twin + 3*thold + 1n} 1.25)
rvctl vctlsrc vctl 1k
vb0   b0 0 {vdd * bit(bcode, 0)}
vb1   b1 0 {vdd * bit(bcode, 1)}
vb2   b2 0 {vdd * bit(bcode, 2)}
vb3   b3 0 {vdd * bit(bcode, 3)}

* -----------------------------------------------------------------------------
* Oscillator with its dtrim load at code 32
* -----------------------------------------------------------------------------
xring vddo 0 vctl iosc b0 b1 b2 b3 osc ring
xtrim vddt 0 osc tlow tlow tlow tlow tlow thigh clk clkb dtrim
vtlow  tlow  0 0
vthigh thigh 0 {vdd}
cw_osc osc  0 5f
cclk   clk  0 20f
cclkb  clkb 0 20f

* -----------------------------------------------------------------------------
* Eight periods from the start of each vctl window
* -----------------------------------------------------------------------------
.meas tran tcycle0 trig v(osc) val={vdd/2} td={tfirst}           rise=1 targ v(osc) val={vdd/2} td={tfirst}           rise=9
.meas tran tcycle1 trig v(osc) val={vdd/2} td={tfirst + thold}   rise=1 targ v(osc) val={vdd/2} td={tfirst + thold}   rise=9
.meas tran tcycle2 trig v(osc) val={vdd/2} td={tfirst + 2*thold} rise=1 targ v(osc) val={vdd/2} td={tfirst + 2*thold} rise=9
.meas tran tcycle3 trig v(osc) val={vdd/2} td={tfirst + 3*thold} rise=1 targ v(osc) val={vdd/2} td={tfirst + 3*thold} rise=9
.meas tran tcycle4 trig v(osc) val={vdd/2} td={tfirst + 4*thold} rise=1 targ v(osc) val={vdd/2} td={tfirst + 4*thold} rise=9

* -----------------------------------------------------------------------------
* Tail rail, duty servo and output average over each window
* -----------------------------------------------------------------------------
* The loop run starts its ring at these levels, taken at its preset vctl.
.meas tran rail0  avg v(xring.rail) from={tfirst}           to={tfirst + twin}
.meas tran rail1  avg v(xring.rail) from={tfirst + thold}   to={tfirst + thold + twin}
.meas tran rail2  avg v(xring.rail) from={tfirst + 2*thold} to={tfirst + 2*thold + twin}
.meas tran rail3  avg v(xring.rail) from={tfirst + 3*thold} to={tfirst + 3*thold + twin}
.meas tran rail4  avg v(xring.rail) from={tfirst + 4*thold} to={tfirst + 4*thold + twin}
.meas tran servo0 avg v(xring.vdcc) from={tfirst}           to={tfirst + twin}
.meas tran servo1 avg v(xring.vdcc) from={tfirst + thold}   to={tfirst + thold + twin}
.meas tran servo2 avg v(xring.vdcc) from={tfirst + 2*thold} to={tfirst + 2*thold + twin}
.meas tran servo3 avg v(xring.vdcc) from={tfirst + 3*thold} to={tfirst + 3*thold + twin}
.meas tran servo4 avg v(xring.vdcc) from={tfirst + 4*thold} to={tfirst + 4*thold + twin}
.meas tran avg0   avg v(xring.avg)  from={tfirst}           to={tfirst + twin}
.meas tran avg1   avg v(xring.avg)  from={tfirst + thold}   to={tfirst + thold + twin}
.meas tran avg2   avg v(xring.avg)  from={tfirst + 2*thold} to={tfirst + 2*thold + twin}
.meas tran avg3   avg v(xring.avg)  from={tfirst + 3*thold} to={tfirst + 3*thold + twin}
.meas tran avg4   avg v(xring.avg)  from={tfirst + 4*thold} to={tfirst + 4*thold + twin}

* -----------------------------------------------------------------------------
* Run: tmax steps, the loop run's 20 ps first
* -----------------------------------------------------------------------------
.csparam tstop = {tstop}
.csparam tmax  = {tmax}
.control
tran $&tmax $&tstop 0 $&tmax
quit
.endc
.end
