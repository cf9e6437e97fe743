* =============================================================================
* atilt_quad_beh.spice behavioural loop, a bench helper only
* =============================================================================
* Same ports as atilt_quad. Used to close the loop before the transistor cells
* and to try the lock deck and its measurement; never in a signed-off run.
* Each block can be swapped for its cell by editing the instance below.

.param beh_f0   = {ratio * 50e6}
.param beh_kvco = {0.2 * beh_f0}
.param beh_icp  = 40u

.subckt atilt_quad vdda vddo vddd vddb vss ref en div_rst hold
+ b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 k0 k1 k2 k3 cmp_clk iq_i iq_q
+ clk_i clk_q fb q2 iq_late

* -----------------------------------------------------------------------------
* Detector: two flip-flops and a delayed reset
* -----------------------------------------------------------------------------
aadc [ref fb hold] [refd fbd holdd] beh_adc
ahi  hi_const beh_one
aff1 hi_const refd null rstd upd null beh_dff
aff2 hi_const fbd  null rstd dnd null beh_dff
aand [upd dnd] rstd beh_and
adac [upd dnd] [up dn] beh_dac

* -----------------------------------------------------------------------------
* Pump into the filter, preset to 0.85 V while held
* -----------------------------------------------------------------------------
bcp  vss vctl i = {beh_icp * (v(up) - v(dn)) / 1.8 * (v(hold) < 0.9 ? 1 : 0)}
shld vctl vmid hold vss beh_sw
vmid vmid vss 0.85
rz   vctl nz 33k
c1   nz vss 10p
c2   vctl vss 0.53p

* -----------------------------------------------------------------------------
* Oscillator and divider as event-driven models
* -----------------------------------------------------------------------------
aosc vctl oscd beh_osc
adiv oscd fbd2 beh_div
aq2  oscd q2d beh_div2
adac2 [fbd2 q2d oscd] [fb q2 clk_i] beh_dac
rq   clk_q vss 1meg
rlt  iq_late vss 1meg
.ends atilt_quad

.model beh_adc  adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model beh_dac  dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model beh_one  d_pullup(load=0)
.model beh_dff  d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model beh_and  d_and(rise_delay=200p fall_delay=20p)
.model beh_osc  d_osc(cntl_array=[0.45 1.25] freq_array=[{beh_f0 * 0.92} {beh_f0 * 1.08}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model beh_div  d_fdiv(div_factor={ratio} high_cycles={ratio / 2} i_count=0 rise_delay=1p fall_delay=1p)
.model beh_div2 d_fdiv(div_factor={ratio / 2} high_cycles={ratio / 4} i_count=0 rise_delay=1p fall_delay=1p)
.model beh_sw   sw(vt=0.9 vh=0.05 ron=2k roff=1g)
