pump charge per reference cycle from the NAND detector
* =============================================================================
* pump.sp              pump charge on real detector pulses
* =============================================================================
.param per=20n tedge=50p tref=5n vset=0.85

* -----------------------------------------------------------------------------
* Reference, and fb offset cycle by cycle: 0, 0, -1, -0.5, 0, +0.5, +1 ns
* -----------------------------------------------------------------------------
vref refs 0 pulse(0 {vdd} {tref} {tedge} {tedge} {per/2-tedge} {per})
vfb  fbs  0 pwl(0 0
+ {tref+0*per}      0 {tref+0*per+tedge}      {vdd} {tref+0.5*per}      {vdd} {tref+0.5*per+tedge}      0
+ {tref+1*per}      0 {tref+1*per+tedge}      {vdd} {tref+1.5*per}      {vdd} {tref+1.5*per+tedge}      0
+ {tref+2*per-1n}   0 {tref+2*per-1n+tedge}   {vdd} {tref+2.5*per-1n}   {vdd} {tref+2.5*per-1n+tedge}   0
+ {tref+3*per-0.5n} 0 {tref+3*per-0.5n+tedge} {vdd} {tref+3.5*per-0.5n} {vdd} {tref+3.5*per-0.5n+tedge} 0
+ {tref+4*per}      0 {tref+4*per+tedge}      {vdd} {tref+4.5*per}      {vdd} {tref+4.5*per+tedge}      0
+ {tref+5*per+0.5n} 0 {tref+5*per+0.5n+tedge} {vdd} {tref+5.5*per+0.5n} {vdd} {tref+5.5*per+0.5n+tedge} 0
+ {tref+6*per+1n}   0 {tref+6*per+1n+tedge}   {vdd} {tref+6.5*per+1n}   {vdd} {tref+6.5*per+1n+tedge}   0)
rref refs ref 200
rfb  fbs  fb  200

* -----------------------------------------------------------------------------
* Detector, pump and its bias, vctl held at vset
* -----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
xpfd vdd 0 ref fb up upb dn dnb pfd
xbias vdd 0 vdd icp iosc vmid bias
xdos iosc iosc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xcp  vdd 0 up upb dn dnb icp 0 vmid vctl cp
vctl vctl 0 {vset}

* Each window opens 5 ns before its reference edge, so a pulse and the charge
* that flows on after it fall in the same window.
.control
tran 10p 145n 0 10p
meas tran q_m10 integ i(vctl) from=40n  to=60n
meas tran q_m05 integ i(vctl) from=60n  to=80n
meas tran q_000 integ i(vctl) from=80n  to=100n
meas tran q_p05 integ i(vctl) from=100n to=120n
meas tran q_p10 integ i(vctl) from=120n to=140n
let q_lead_m10_fc = q_m10*1e15
let q_lead_m05_fc = q_m05*1e15
let q_lead_000_fc = q_000*1e15
let q_lead_p05_fc = q_p05*1e15
let q_lead_p10_fc = q_p10*1e15
echo q_lead_m10_fc = $&q_lead_m10_fc
echo q_lead_m05_fc = $&q_lead_m05_fc
echo q_lead_000_fc = $&q_lead_000_fc
echo q_lead_p05_fc = $&q_lead_p05_fc
echo q_lead_p10_fc = $&q_lead_p10_fc
.endc
.end
