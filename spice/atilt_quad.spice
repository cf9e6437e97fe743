* =============================================================================
* atilt_quad.spice     top level of the quadrature clock generator
* =============================================================================
* Leaf cells come from their xschem netlists. Plain capacitors and resistors
* here are the estimated wire loads and ground straps, not devices.

.subckt atilt_quad vdda vddo vddd vddb vss ref en div_rst hold
+ b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 k0 k1 k2 k3 cmp_clk iq_i iq_q
+ clk_i clk_q fb q2 iq_late

* -----------------------------------------------------------------------------
* Bias, detector, pump and filter
* -----------------------------------------------------------------------------
xbias   vdda vss_bias en i_cp i_osc vmid                     bias
xpfd    vddd vss_pfd ref fb up upb dn dnb                    pfd
xcp     vdda vss_cp up upb dn dnb i_cp hold vmid vctl        cp
xlpf    vctl vss_cp                                          lpf

* -----------------------------------------------------------------------------
* Oscillator and duty trim
* -----------------------------------------------------------------------------
xring   vddo vss_ring vctl i_osc b0 b1 b2 b3 osc             ring
xdtrim  vddo vss_dtrim osc t0 t1 t2 t3 t4 t5 clk clkb        dtrim

* -----------------------------------------------------------------------------
* Four phases, selector, former and counter
* -----------------------------------------------------------------------------
xdiv2   vddd vss_div2 clk clkb div_rst p0 p90 p180 p270      div2
xpsel   vddd vss_div p0 p90 p180 p270 s0 s1 s2 s3 sel        psel
xformer vddd vss_div sel q1 q2 fb k0 k1 k2 k3 div_rst
+       p0 p90 p180 p270 s0 s1 s2 s3                         former
xdiv8   vddd vss_div sel div_rst q1 q2 fb                    div8

* -----------------------------------------------------------------------------
* Output buffers, dummies on p180 and p270 for equal phase loads
* -----------------------------------------------------------------------------
xbuf_i  vddb vss_buf p0   clk_i                              obuf
xbuf_q  vddb vss_buf p90  clk_q                              obuf
xbuf_d2 vddb vss_buf p180 dummy180                           obuf
xbuf_d3 vddb vss_buf p270 dummy270                           obuf

* -----------------------------------------------------------------------------
* Quadrature sensor at the spine ends
* -----------------------------------------------------------------------------
xqsense vdda vss_qsense iq_i iq_q cmp_clk iq_late            qsense

* -----------------------------------------------------------------------------
* Ground straps
* -----------------------------------------------------------------------------
* Each block's ground reaches its group's node through its own met1 strap
* (0.125 ohm a square), sized to the block's current, and each group's node
* reaches the vss pin through 0.5 ohm. The detector's and dividers' currents
* therefore lift the ring's ground against the bias's, as a shared trunk does.
rg_bias   vss_bias   vss_analog 5
rg_cp     vss_cp     vss_analog 2
rg_qsense vss_qsense vss_analog 2
rg_pfd    vss_pfd    vss_core   2
rg_ring   vss_ring   vss_core   1
rg_dtrim  vss_dtrim  vss_core   1
rg_div2   vss_div2   vss_core   1
rg_div    vss_div    vss_core   1
rg_buf    vss_buf    vss_core   0.5
rg_analog vss_analog vss        0.5
rg_core   vss_core   vss        0.5

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
cw_ref   ref      vss  5f
cw_up    up       vss  3f
cw_upb   upb      vss  3f
cw_dn    dn       vss  3f
cw_dnb   dnb      vss  3f
cw_icp   i_cp     vss  10f
cw_iosc  i_osc    vss  10f
cw_vmid  vmid     vss  10f
cw_vctl  vctl     vss  10f
cw_osc   osc      vss  4f
cw_clk   clk      vss  8f
cw_clkb  clkb     vss  8f
cw_p0    p0       vss  6f
cw_p90   p90      vss  6f
cw_p180  p180     vss  6f
cw_p270  p270     vss  6f
cw_s0    s0       vss  4f
cw_s1    s1       vss  4f
cw_s2    s2       vss  4f
cw_s3    s3       vss  4f
* sel runs from the selector to the former and the counter
cw_sel   sel      vss  20f
cw_q1    q1       vss  4f
cw_q2    q2       vss  6f
cw_fb    fb       vss  10f
* dummy buffers drive only a short stub
cw_d180  dummy180 vss  20f
cw_d270  dummy270 vss  20f
.ends atilt_quad
