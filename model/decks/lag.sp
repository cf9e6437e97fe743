ring frequency after vctl steps, fed by the bias cell
* =============================================================================
* lag.sp               oscillator lag behind a vctl step
* =============================================================================

* -----------------------------------------------------------------------------
* Ring at band 8 with its trim load at code 32, fed by the bias cell
* -----------------------------------------------------------------------------
vddo  vddo  0 {vdd}
vdda  vdda  0 {vdd}
vddt  vddt  0 {vdd}
xbias vdda 0 vdda icp iosc vmid bias
xdcp  icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xring vddo 0 vctl iosc 0 0 0 vddt osc ring
xtrim vddt 0 osc tlow tlow tlow tlow tlow vddt clk clkb dtrim
vtlow tlow 0 0
cwire osc  0 5f
cclk  clk  0 20f
cclkb clkb 0 20f

* vctl steps by 0.1 V at the window bottom (60 ns) and top (180 ns), with a
* large move between them (100 ns). The first step comes 40 ns after start,
* when the ring has settled, plus the 20 ns that the drift fit reads.
vctl  vctl 0 pwl(0 0.45 60n 0.45 60.1n 0.55 100n 0.55 100.1n 1.15 180n 1.15 180.1n 1.25)

.control
tran 20p 220n 0 20p
wrdata lag_osc v(osc)
.endc
.end
