bias testbench: output currents, vmid, supply current, start-up
* =============================================================================
* bias.sp              bias outputs, idle current and start-up
* =============================================================================

* -----------------------------------------------------------------------------
* Steady supply
* -----------------------------------------------------------------------------
vdda vdda 0 {vdd}
xbiasa vdda 0 vdda icpa ioa vmida bias
vcpa icpa dcpa 0
vosa ioa dosa 0
xdcpa dcpa dcpa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xdosa dosa dosa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
cvma vmida 0 50f

* -----------------------------------------------------------------------------
* Output compliance, i_cp into a swept source
* -----------------------------------------------------------------------------
vddd vddd 0 {vdd}
xbiasd vddd 0 vddd icpd iod vmidd bias
vcomp icpd 0 0.3
xdosd iod iod 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1

* -----------------------------------------------------------------------------
* Disabled
* -----------------------------------------------------------------------------
vddc vddc 0 {vdd}
xbiasc vddc 0 0 icpc ioc vmidc bias
xdcpc icpc icpc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xdosc ioc ioc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1

* -----------------------------------------------------------------------------
* Supply ramp, 0 to vdd in 1 us, en tied to the supply
* -----------------------------------------------------------------------------
vddb vddb 0 pwl(0 0 1u {vdd})
xbiasb vddb 0 vddb icpb iob vmidb bias
vcpb icpb dcpb 0
vosb iob dosb 0
xdcpb dcpb dcpb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xdosb dosb dosb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
cvmb vmidb 0 50f

.control
op
let i_cp_ua     = i(vcpa)*1e6
let i_osc_ua    = i(vosa)*1e6
let vmid_v      = v(vmida)
let idd_ua      = -i(vdda)*1e6
let power_uw    = idd_ua*v(vdda)
let idd_off_ua  = -i(vddc)*1e6
let icp_th      = 0.9*i(vcpa)
let iosc_th     = 0.9*i(vosa)
let vmid_th     = 0.9*v(vmida)
print i_cp_ua i_osc_ua vmid_v idd_ua power_uw idd_off_ua
set icp_th  = $&icp_th
set iosc_th = $&iosc_th
set vmid_th = $&vmid_th

dc vcomp 0.3 1.3 1.0
let icp_at_0v3_ua = i(vcomp)[0]*1e6
let icp_at_1v3_ua = i(vcomp)[1]*1e6
print icp_at_0v3_ua icp_at_1v3_ua

tran 4n 40u
meas tran t_icp  when i(vcpb)=$icp_th rise=1
meas tran t_iosc when i(vosb)=$iosc_th rise=1
meas tran t_vmid when v(vmidb)=$vmid_th rise=1
let startup_icp_us  = t_icp*1e6
let startup_iosc_us = t_iosc*1e6
let startup_vmid_us = t_vmid*1e6
let startup_us      = (startup_icp_us + startup_vmid_us + abs(startup_icp_us - startup_vmid_us))/2
print startup_icp_us startup_iosc_us startup_vmid_us startup_us
wrdata bias_startup i(vcpb) i(vosb) v(vmidb) v(vddb)
.endc
.end
