lock: whole transistor loop from preset vctl, ratio {ratio}
* =============================================================================
* lock.sp              closed-loop lock from preset, transistor loop
* =============================================================================
.include $ROOT/spice/atilt_quad.spice

* -----------------------------------------------------------------------------
* Static codes: k from the ratio, band from the logic's search on the ring deck at tt
* -----------------------------------------------------------------------------
.param kcode  = {2*(ratio - 16)}
.param bcode  = {ratio < 17 ? 7 : ratio < 19 ? 5 : 3}
.param tcode  = 32
.param trel   = 40n
.param tref   = {trel + 6n}

* Running levels of the ring's tail rail, duty servo and output average at
* vmid (0.858 V), from the loop bench's band decks at tt, 27 C (bands 4 to 8,
* schematic). The rail does not move with the band, and the servo rises about
* 5 mV a band towards band 3.
.param railic  = 0.774
.param servoic = {ratio < 17 ? 0.937 : ratio < 19 ? 0.948 : 0.967}
.param avgic   = 0.894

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
* Control lines as the logic drives them: reset and hold until trel
* -----------------------------------------------------------------------------
ven  ensrc 0 {vdd}
ren  ensrc en 1k
vrst rstsrc 0 pwl(0 {vdd} {trel} {vdd} {trel + 100p} 0)
rrst rstsrc div_rst 1k
vhld hldsrc 0 pwl(0 {vdd} {trel} {vdd} {trel + 100p} 0)
rhld hldsrc hold 1k
vcmp cmpsrc 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rcmp cmpsrc cmp_clk 1k

vb0 b0s 0 {vdd * bit(bcode, 0)}
vb1 b1s 0 {vdd * bit(bcode, 1)}
vb2 b2s 0 {vdd * bit(bcode, 2)}
vb3 b3s 0 {vdd * bit(bcode, 3)}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
vt0 t0s 0 {vdd * bit(tcode, 0)}
vt1 t1s 0 {vdd * bit(tcode, 1)}
vt2 t2s 0 {vdd * bit(tcode, 2)}
vt3 t3s 0 {vdd * bit(tcode, 3)}
vt4 t4s 0 {vdd * bit(tcode, 4)}
vt5 t5s 0 {vdd * bit(tcode, 5)}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
vk0 k0s 0 {vdd * bit(kcode, 0)}
vk1 k1s 0 {vdd * bit(kcode, 1)}
vk2 k2s 0 {vdd * bit(kcode, 2)}
vk3 k3s 0 {vdd * bit(kcode, 3)}
rk0 k0s k0 1k
rk1 k1s k1 1k
rk2 k2s k2 1k
rk3 k3s k3 1k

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
* Each run stops 0.1 us after lock and the 0.4 us of hold that lockmeas asks
* for. Lock came at 0.41 us at ratio 16 and 0.59 us at ratio 20, and a run
* that has not held lock by its end reads no lock and fails. Power is
* averaged over the last 0.4 us, 20 whole reference periods in lock. Only the
* vectors that the measures and the written table use are kept.
.param tstop = {ratio < 18 ? 0.9u : 1.1u}
.param thold = 0.4u
.csparam tstop = {tstop}

* ring1 starts low, so the operating point is not sought at the ring's
* metastable point, where it failed at ff, -40 C with the duty servo. The
* bias's timer starts empty, as at en's rise. The tail rail, duty servo and
* output average start at their running levels. From the held ring's rail
* the fixed tail's gate charge kicked i_osc up as the rail moved, and the
* ring ran 10 to 20 % fast for 0.1 us and settled over 0.3 us, which on the
* chip passes during the bias wait.
.ic v(xdut.xring.ring1)=0 v(xdut.xbias.n_tm)=0
.ic v(xdut.xring.rail)={railic} v(xdut.xring.vdcc)={servoic} v(xdut.xring.avg)={avgic}

.options klu
.meas tran ia avg i(vdda) from={tstop - thold} to={tstop}
.meas tran io avg i(vddo) from={tstop - thold} to={tstop}
.meas tran id avg i(vddd) from={tstop - thold} to={tstop}
.meas tran ib avg i(vddb) from={tstop - thold} to={tstop}
.meas tran power_mw param={-1e3 * vdd * (ia + io + id + ib)}
.meas tran vctl_end avg v(xdut.vctl) from={tstop - thold} to={tstop}

* Ring levels before the release, against their start
.meas tran rail_run  avg v(xdut.xring.rail) from={trel / 2} to={trel}
.meas tran servo_run avg v(xdut.xring.vdcc) from={trel / 2} to={trel}
.meas tran iosc_start find v(xdut.i_osc) at=1n
.meas tran iosc_run   avg v(xdut.i_osc) from={trel / 2} to={trel}

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(xdut.vctl) vdda#branch vddo#branch vddd#branch vddb#branch v(xdut.xring.rail) v(xdut.xring.vdcc) v(xdut.i_osc)
tran 20p $&tstop 0 20p
wrdata edges.txt v(ref) v(fb) v(xdut.vctl)
quit
.endc
.end
