loop transistor run: whole transistor loop with the logic, preset lock and ratio step 18 to 19
* =============================================================================
* transistor.sp        whole transistor loop with the logic in d_cosim
* =============================================================================
* The command that runs this deck adds the corner's models and cells, and
* writes loop_params.spice (codes, preset voltage, the ring's running levels,
* reference phase, stop time) into the run folder beside the compiled logic.
.include loop_params.spice
.include $ROOT/spice/atilt_quad.spice

.func bit(n, i) {floor(n / pwr(2, i)) - 2 * floor(n / pwr(2, i + 1))}

* -----------------------------------------------------------------------------
* Supplies, one source a domain
* -----------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}

* -----------------------------------------------------------------------------
* Reference: 50 MHz, 200 ps edges, 50 ohm source, first edge after release
* -----------------------------------------------------------------------------
vref refsrc 0 pulse(0 {vdd} {tref} 200p 200p 9.8n 20n)
rref refsrc ref 50

* -----------------------------------------------------------------------------
* Pump hold
* -----------------------------------------------------------------------------
* The logic drives hold low from the end of its bias wait on, and that wait
* runs before the reference starts. The pin is tied low here, so the pump
* keeps vctl at its preset.
vhld hldsrc 0 0
rhld hldsrc hold 1k

* -----------------------------------------------------------------------------
* Control logic in Icarus
* -----------------------------------------------------------------------------
ain [ref fb q2 iq_late] [ref_d fb_d q2_d iq_late_d] in_bridge

adigital [ref_d fb_d q2_d iq_late_d]
+ [en_n_d div_rst_d band_d3 band_d2 band_d1 band_d0 trim_d5 trim_d4 trim_d3 trim_d2 trim_d1 trim_d0
+ k_d3 k_d2 k_d1 k_d0 cmp_clk_d lock_d written_d done_d] null digital_model
.model digital_model d_cosim simulation="ivlng" sim_args=["digital.vvp"] delay={logic_delay}

* Outputs that reach the top level leave through a 1 kohm driver
aout [div_rst_d band_d3 band_d2 band_d1 band_d0 trim_d5 trim_d4 trim_d3 trim_d2 trim_d1 trim_d0
+ k_d3 k_d2 k_d1 k_d0 cmp_clk_d]
+ [rst_src b3s b2s b1s b0s t5s t4s t3s t2s t1s t0s k3s k2s k1s k0s cmp_src] out_bridge
rrst rst_src div_rst 1k
rb0  b0s b0 1k
rb1  b1s b1 1k
rb2  b2s b2 1k
rb3  b3s b3 1k
rt0  t0s t0 1k
rt1  t1s t1 1k
rt2  t2s t2 1k
rt3  t3s t3 1k
rt4  t4s t4 1k
rt5  t5s t5 1k
rk0  k0s k0 1k
rk1  k1s k1 1k
rk2  k2s k2 1k
rk3  k3s k3 1k
rcmp cmp_src cmp_clk 1k

* en leaves the logic inverted, and its bridge inverts it back, so that en
* is high in the operating point and the bias is solved settled.
aen  [en_n_d] [en_src] en_bridge
ren  en_src en 1k

* Flags for the measurement only
aflags [lock_d written_d done_d] [lock written done] out_bridge
clock    lock    0 1f
cwritten written 0 1f
cdone    done    0 1f

.model in_bridge  adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model out_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model en_bridge  dac_bridge(out_low={vdd} out_high=0 t_rise=100p t_fall=100p)

* Icarus outputs read low in the operating point, so the pins start at the
* preset codes and in divider reset, and vctl at its preset.
.ic v(div_rst)={vdd} v(xdut.vctl)={vlock}
+ v(b0)={vdd * bit(bcode, 0)} v(b1)={vdd * bit(bcode, 1)} v(b2)={vdd * bit(bcode, 2)} v(b3)={vdd * bit(bcode, 3)}
+ v(t0)={vdd * bit(tcode, 0)} v(t1)={vdd * bit(tcode, 1)} v(t2)={vdd * bit(tcode, 2)}
+ v(t3)={vdd * bit(tcode, 3)} v(t4)={vdd * bit(tcode, 4)} v(t5)={vdd * bit(tcode, 5)}
+ v(k0)={vdd * bit(kcode, 0)} v(k1)={vdd * bit(kcode, 1)} v(k2)={vdd * bit(kcode, 2)} v(k3)={vdd * bit(kcode, 3)}

* ring1 starts low, so the operating point is not sought at the ring's
* metastable point, where it failed at ff, -40 C with the duty servo. The
* bias's timer starts empty, as at en's rise on the logic's first clock edge.
* The tail rail, duty servo and output average start at their running levels
* at the preset vctl. From the held ring's rail the fixed tail's gate charge
* kicked i_osc up as the rail moved, and the ring ran 10 to 20 % fast for
* 0.1 us and settled over 0.3 us, which on the chip passes during the bias
* wait.
.ic v(xdut.xring.ring1)=0 v(xdut.xbias.n_tm)=0
.ic v(xdut.xring.rail)={railic} v(xdut.xring.vdcc)={servoic} v(xdut.xring.avg)={avgic}

* The detector starts idle. Its latches can come out of the operating point
* with up held, and with hold tied low the pump then drove vctl from its
* 0.93 V preset to 1.65 V before the release at ss, 125 C.
.ic v(xdut.xpfd.n_qu)={vdd} v(xdut.xpfd.n_qd)={vdd}

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
xdut vdda vddo vddd vddb 0 ref en div_rst hold
+    b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 k0 k1 k2 k3 cmp_clk iq_i iq_q
+    clk_i clk_q fb q2 iq_late atilt_quad

* -----------------------------------------------------------------------------
* Loads: 200 fF spines in two sections, the logic's inputs
* -----------------------------------------------------------------------------
rsi1 clk_i si1 25
csi1 si1 0 100f
rsi2 si1 iq_i 25
csi2 iq_i 0 100f
rsq1 clk_q sq1 25
csq1 sq1 0 100f
rsq2 sq1 iq_q 25
csq2 iq_q 0 100f
cfb  fb 0 5f
cq2  q2 0 5f
clt  iq_late 0 5f

* -----------------------------------------------------------------------------
* Run: 20 ps steps, 50 an oscillator cycle at 1 GHz
* -----------------------------------------------------------------------------
* The logic raises done once the response window after the ratio write has
* passed, and the run stops there. tstop only bounds a run that never does.
* Only the vectors written below are kept.
* ngspice cuts trtol from 7 to 1 in any circuit with XSPICE devices, which
* shortens the steps at every ring edge. xtrtol keeps the default that the
* lock bench runs with. At the stop ngspice prints the last message of its
* step control (it can be the iteration limit of a step that was cut and
* retried earlier) and keeps every point up to the stop.
.csparam tstop = {tstop}
.options klu
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
save v(ref) v(fb) v(xdut.vctl) v(clk_i) v(xdut.osc) v(div_rst) v(written) v(done) v(xdut.vss_ring) v(xdut.vss_bias) v(en) v(xdut.i_osc)
stop when v(done) > 0.5
tran 20p $&tstop 0 20p
wrdata transistor.txt v(ref) v(fb) v(xdut.vctl) v(clk_i) v(xdut.osc) v(div_rst) v(written) v(done) v(xdut.vss_ring) v(xdut.vss_bias) v(en) v(xdut.i_osc)
quit
.endc
.end
