pfd testbench: reset width, pulse widths at three phase offsets, state hold
* =============================================================================
* pfd.sp               reset pulse, up/dn widths and hold, 50 MHz
* =============================================================================
vdd vdd 0 {vdd}
.param tref=5n per=20n tedge=50p th=1u

* -----------------------------------------------------------------------------
* Sources through 200 Ohm, 50 ps edges, fb offsets 0 and -1 ns
* -----------------------------------------------------------------------------
vref refs 0 pulse(0 {vdd} {tref} {tedge} {tedge} {per/2-tedge} {per})
vfb0 fbs0 0 pulse(0 {vdd} {tref} {tedge} {tedge} {per/2-tedge} {per})
vfbe fbse 0 pulse(0 {vdd} {tref-1n} {tedge} {tedge} {per/2-tedge} {per})
rref refs ref 200
rfb0 fbs0 fb0 200
rfbe fbse fbe 200

* -----------------------------------------------------------------------------
* fb 1 ns late for three cycles, stopped for 1 us, then restarted
* -----------------------------------------------------------------------------
.param t0={tref+1n} t3={tref+1n+3*per+th}
vfbl fbsl 0 pwl(0 0
+ {t0}             0 {t0+tedge}             {vdd} {t0+per/2}             {vdd} {t0+per/2+tedge}             0
+ {t0+per}         0 {t0+per+tedge}         {vdd} {t0+per*1.5}           {vdd} {t0+per*1.5+tedge}           0
+ {t0+2*per}       0 {t0+2*per+tedge}       {vdd} {t0+per*2.5}           {vdd} {t0+per*2.5+tedge}           0
+ {t3}             0 {t3+tedge}             {vdd} {t3+per/2}             {vdd} {t3+per/2+tedge}             0
+ {t3+per}         0 {t3+per+tedge}         {vdd} {t3+per*1.5}           {vdd} {t3+per*1.5+tedge}           0
+ {t3+2*per}       0 {t3+2*per+tedge}       {vdd} {t3+per*2.5}           {vdd} {t3+per*2.5+tedge}           0)
rfbl fbsl fbl 200

* -----------------------------------------------------------------------------
* Detectors
* -----------------------------------------------------------------------------
x0 vdd 0 ref fb0 up0 upb0 dn0 dnb0 pfd
xl vdd 0 ref fbl upl upbl dnl dnbl pfd
xe vdd 0 ref fbe upe upbe dne dnbe pfd

* -----------------------------------------------------------------------------
* Loads: pump switch and dummy gates, 3 fF of wire each
* -----------------------------------------------------------------------------
.subckt pumpload vdd vss up upb dn dnb
xsu vdd upb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
xdu vdd up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
xsd vss dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
xdd vss dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
cu up vss 3f
cub upb vss 3f
cd dn vss 3f
cdb dnb vss 3f
.ends
xl0 vdd 0 up0 upb0 dn0 dnb0 pumpload
xll vdd 0 upl upbl dnl dnbl pumpload
xle vdd 0 upe upbe dne dnbe pumpload

.control
tran 5p 66n
let hv = v(vdd)[0]/2
set half = $&hv
meas tran ur0 when v(up0)=$half rise=3
meas tran dr0 when v(dn0)=$half rise=3
meas tran uf0 when v(up0)=$half fall=3
meas tran df0 when v(dn0)=$half fall=3
let reset_ps = ((uf0 + df0 - abs(uf0 - df0))/2 - (ur0 + dr0 + abs(ur0 - dr0))/2)*1e12
meas tran url when v(upl)=$half rise=3
meas tran ufl when v(upl)=$half fall=3
meas tran drl when v(dnl)=$half rise=3
meas tran dfl when v(dnl)=$half fall=3
let up_ns_lag = (ufl - url)*1e9
let dn_ns_lag = (dfl - drl)*1e9
meas tran ure when v(upe)=$half rise=3
meas tran ufe when v(upe)=$half fall=3
meas tran dre when v(dne)=$half rise=3
meas tran dfe when v(dne)=$half fall=3
let up_ns_lead = (ufe - ure)*1e9
let dn_ns_lead = (dfe - dre)*1e9
meas tran ubf0 when v(upb0)=$half fall=3
meas tran ubr0 when v(upb0)=$half rise=3
let upb_skew_ps = ((ubf0 - ur0) + (ubr0 - uf0))*0.5e12
meas tran dbf0 when v(dnb0)=$half fall=3
meas tran dbr0 when v(dnb0)=$half rise=3
let dnb_skew_ps = ((dbf0 - dr0) + (dbr0 - df0))*0.5e12
print reset_ps up_ns_lag dn_ns_lag up_ns_lead dn_ns_lead upb_skew_ps dnb_skew_ps
wrdata pfd_wave v(up0) v(upb0) v(dn0) v(dnb0) v(x0.rstb) v(ref)

* hold, coarse step through the 1 us gap
tran 400p 1130n
meas tran hmin min v(upl) from=70n to=1060n
meas tran hmax max v(dnl) from=70n to=1060n
meas tran fbr when v(fbl)=$half rise=1 td=1060n
meas tran huf when v(upl)=$half fall=1 td=1060n
meas tran hur when v(upl)=$half rise=1 td=1080n
meas tran hufn when v(upl)=$half fall=1 td=1080n
let hold_up_min_v = hmin
let hold_dn_max_v = hmax
let hold_release_ps = (huf - fbr)*1e12
let hold_up_ns_after = (hufn - hur)*1e9
print hold_up_min_v hold_dn_max_v hold_release_ps hold_up_ns_after
wrdata pfd_hold v(upl) v(dnl) v(ref) v(fbl)
.endc
.end
