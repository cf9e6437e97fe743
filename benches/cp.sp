cp testbench: pump currents, up/down match, hold preset
* =============================================================================
* cp.sp                pump current, match and hold preset
* =============================================================================
vdd vdd 0 {vdd}
.param vset=0.85

* -----------------------------------------------------------------------------
* Up only, vctl held by a source
* -----------------------------------------------------------------------------
xbu vdd 0 vdd icpu iosu vmidu bias
xdu iosu iosu 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xcpu vdd 0 vdd 0 0 vdd icpu 0 vmidu vctu cp
vct vct 0 {vset}
vmu vct vctu 0

* -----------------------------------------------------------------------------
* Down only, vctl held by a source
* -----------------------------------------------------------------------------
xbd vdd 0 vdd icpd iosd vmidd bias
xdd iosd iosd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xcpd vdd 0 0 vdd vdd 0 icpd 0 vmidd vctd cp
vmd vct vctd 0

* -----------------------------------------------------------------------------
* Hold from 0 V and from vdd into 10 pF, up asserted with hold
* -----------------------------------------------------------------------------
vhold hold 0 pwl(0 0 100n 0 100.05n {vdd})
rhold hold holdi 200
chold holdi 0 5f
xb0 vdd 0 vdd icp0 ios0 vmid0 bias
xd0 ios0 ios0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xinv0 vdd 0 holdi holdb0 hinv
xcp0 vdd 0 holdi holdb0 0 vdd icp0 holdi vmid0 vc0 cp
c0 vc0 0 10p
xb1 vdd 0 vdd icp1 ios1 vmid1 bias
xd1 ios1 ios1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xcp1 vdd 0 holdi holdb0 0 vdd icp1 holdi vmid1 vc1 cp
c1 vc1 0 10p

* -----------------------------------------------------------------------------
* Bench inverter for upb
* -----------------------------------------------------------------------------
.subckt hinv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
.ends

* -----------------------------------------------------------------------------
* Detector into pump, vctl held at vset, fb 1 ns late and aligned
* -----------------------------------------------------------------------------
.param per=20n tedge=50p
vref refs 0 pulse(0 {vdd} 5n {tedge} {tedge} {per/2-tedge} {per})
vfbl fbsl 0 pulse(0 {vdd} 6n {tedge} {tedge} {per/2-tedge} {per})
vfb0 fbs0 0 pulse(0 {vdd} 5n {tedge} {tedge} {per/2-tedge} {per})
rref refs ref 200
rfbl fbsl fbl 200
rfb0 fbs0 fb0 200
xpl vdd 0 ref fbl upl upbl dnl dnbl pfd
xbl vdd 0 vdd icpl iosl vmidl bias
xdl iosl iosl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xcpl vdd 0 upl upbl dnl dnbl icpl 0 vmidl vcl cp
vcl vcl 0 {vset}
xp0 vdd 0 ref fb0 upz upbz dnz dnbz pfd
xbz vdd 0 vdd icpz iosz vmidz bias
xdz iosz iosz 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xcpz vdd 0 upz upbz dnz dnbz icpz 0 vmidz vcz cp
vcz vcz 0 {vset}

.ic v(vc0)=0 v(vc1)={vdd}

.control
dc vct 0.45 1.25 0.4
let icp_up_ua_v045 = -i(vmu)[0]*1e6
let icp_up_ua_v085 = -i(vmu)[1]*1e6
let icp_up_ua_v125 = -i(vmu)[2]*1e6
let icp_dn_ua_v045 = i(vmd)[0]*1e6
let icp_dn_ua_v085 = i(vmd)[1]*1e6
let icp_dn_ua_v125 = i(vmd)[2]*1e6
print icp_up_ua_v045 icp_up_ua_v085 icp_up_ua_v125
print icp_dn_ua_v045 icp_dn_ua_v085 icp_dn_ua_v125
let mismatch_pct_v045 = 200*(icp_up_ua_v045 - icp_dn_ua_v045)/(icp_up_ua_v045 + icp_dn_ua_v045)
let mismatch_pct_v085 = 200*(icp_up_ua_v085 - icp_dn_ua_v085)/(icp_up_ua_v085 + icp_dn_ua_v085)
let mismatch_pct_v125 = 200*(icp_up_ua_v125 - icp_dn_ua_v125)/(icp_up_ua_v125 + icp_dn_ua_v125)
print mismatch_pct_v045 mismatch_pct_v085 mismatch_pct_v125
set icp85 = $&icp_up_ua_v085

tran 0.1n 600n
meas tran vmid_final find v(vmid0) at=590n
let d0 = v(vc0) - v(vmid0)
let d1 = v(vc1) - v(vmid1)
meas tran t0 when d0=-0.01 cross=last
meas tran t1 when d1=0.01 cross=last
meas tran e0 find d0 at=590n
meas tran e1 find d1 at=590n
let hold_settle_from0_ns   = (t0 - 100.05e-9)*1e9
let hold_settle_fromvdd_ns = (t1 - 100.05e-9)*1e9
let hold_error0_mv   = e0*1e3
let hold_errorvdd_mv = e1*1e3
print hold_settle_from0_ns hold_settle_fromvdd_ns hold_error0_mv hold_errorvdd_mv
wrdata cp_hold v(vc0) v(vc1) v(vmid0) v(vmid1) v(holdi)

* charge per reference cycle, third cycle, positive into vctl
meas tran ql integ i(vcl) from=44n to=64n
meas tran qz integ i(vcz) from=44n to=64n
let q_late_fc    = ql*1e15
let q_aligned_fc = qz*1e15
let q_ideal_fc   = $icp85*1e-6*1e-9*1e15
print q_late_fc q_ideal_fc q_aligned_fc
.endc
.end
