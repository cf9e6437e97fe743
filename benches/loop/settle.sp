loop settling run: behavioural oscillator and divider, transistor bias, detector, pump and filter
* =============================================================================
* settle.sp            loop settling run with the logic in d_cosim
* =============================================================================
* The command that runs this deck adds the corner's models and cells, and
* writes loop_params.spice (band table, times) and loop_host.spice (reset and
* register writes) into the run folder.
.include loop_params.spice
.include loop_host.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* -----------------------------------------------------------------------------
* Reference: 50 MHz, 200 ps edges, 50 ohm source
* -----------------------------------------------------------------------------
vref refsrc 0 pulse(0 {vdd} {tref} 200p 200p 9.8n 20n)
rref refsrc ref 50

* -----------------------------------------------------------------------------
* Bias, detector, pump and filter as transistors
* -----------------------------------------------------------------------------
xbias vdda 0 en i_cp i_osc vmid                       bias
xpfd  vddd 0 ref fb up upb dn dnb                     pfd
xcp   vdda 0 up upb dn dnb i_cp hold vmid vctl        cp
xlpf  vctl 0                                          lpf

* i_osc ends on the gates of the ring's tail and V-to-I devices, with their
* channels tied to vss, because the ring itself is behavioural here
xosc_tail 0 i_osc 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=75 nf=25
+ ad=11.31 as=11.31 pd=85.54 ps=85.54 nrd=0.00387 nrs=0.00387 sa=0 sb=0 sd=0 mult=1 m=1
xosc_vi   0 i_osc 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* -----------------------------------------------------------------------------
* Estimated wire loads, as in the top level
* -----------------------------------------------------------------------------
cw_ref  ref   0 5f
cw_up   up    0 3f
cw_upb  upb   0 3f
cw_dn   dn    0 3f
cw_dnb  dnb   0 3f
cw_icp  i_cp  0 10f
cw_iosc i_osc 0 10f
cw_vmid vmid  0 10f
cw_vctl vctl  0 10f
cw_fb   fb    0 10f

* -----------------------------------------------------------------------------
* Oscillator at the preset band, from the ring bench at this corner
* -----------------------------------------------------------------------------
aosc vctl osc_d osc_band
.model osc_band d_osc(cntl_array=[0 0.45 0.65 0.85 1.05 1.25 1.8]
+ freq_array=[{f_lo} {f_0} {f_1} {f_2} {f_3} {f_4} {f_hi}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)

* -----------------------------------------------------------------------------
* Control logic and divider by 16 + k/2 in one Icarus run
* -----------------------------------------------------------------------------
ain [ref rst_n iq_late cfg_we] [ref_d rst_n_d iq_late_d cfg_we_d] in_bridge
aaddr [cfg_addr2 cfg_addr1 cfg_addr0] [cfg_addr_d2 cfg_addr_d1 cfg_addr_d0] in_bridge
adata [cfg_wdata7 cfg_wdata6 cfg_wdata5 cfg_wdata4 cfg_wdata3 cfg_wdata2 cfg_wdata1 cfg_wdata0]
+ [cfg_wdata_d7 cfg_wdata_d6 cfg_wdata_d5 cfg_wdata_d4 cfg_wdata_d3 cfg_wdata_d2 cfg_wdata_d1 cfg_wdata_d0] in_bridge
viq iq_late 0 0

adigital [ref_d rst_n_d osc_d iq_late_d cfg_we_d
+ cfg_addr_d2 cfg_addr_d1 cfg_addr_d0
+ cfg_wdata_d7 cfg_wdata_d6 cfg_wdata_d5 cfg_wdata_d4 cfg_wdata_d3 cfg_wdata_d2 cfg_wdata_d1 cfg_wdata_d0]
+ [rdata_d7 rdata_d6 rdata_d5 rdata_d4 rdata_d3 rdata_d2 rdata_d1 rdata_d0
+ en_d div_rst_d hold_d band_d3 band_d2 band_d1 band_d0
+ trim_d5 trim_d4 trim_d3 trim_d2 trim_d1 trim_d0 k_d3 k_d2 k_d1 k_d0
+ fb_d cmp_clk_d lock_d lol_d cal_fail_d] null digital_model
.model digital_model d_cosim simulation="ivlng" sim_args=["digital.vvp"] delay={logic_delay}

* fb leaves through the counter's output stage
afb [fb_d] [fb_src] out_bridge
rfb fb_src fb 1k

* Icarus outputs read low in the operating point, so the reset levels of en
* and hold are set there by .ic. rst_n falls just after t = 0 so that the
* logic's own reset values follow within a few hundred picoseconds.
.ic v(en)={vdd} v(hold)={vdd}

* Outputs that reach transistors leave through a 1 kohm driver
aout [en_d hold_d] [en_src hold_src] out_bridge
ren  en_src en 1k
rhld hold_src hold 1k
aflags [lock_d] [lock] out_bridge

.model in_bridge  adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model out_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* -----------------------------------------------------------------------------
* Run: steps follow the oscillator's events, 100 ps at most elsewhere
* -----------------------------------------------------------------------------
.csparam tstop = {tstop}
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 100p $&tstop 0 100p
wrdata settle.txt v(ref) v(fb) v(vctl) v(hold) v(lock)
quit
.endc
.end
