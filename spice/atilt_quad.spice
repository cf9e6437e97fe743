* =============================================================================
* atilt_quad.spice     top level of the quadrature clock generator
* =============================================================================
* Leaf cells come from their xschem netlists. Plain capacitors here are the
* estimated wire loads between cells, not devices.

.subckt atilt_quad vdda vddo vddd vddb vss ref en div_rst hold
+ b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 k0 k1 k2 k3 cmp_clk iq_i iq_q
+ clk_i clk_q fb q2 iq_late

* -----------------------------------------------------------------------------
* Bias, detector, pump and filter
* -----------------------------------------------------------------------------
xbias   vdda vss en i_cp i_osc vmid                          bias
xpfd    vddd vss ref fb up upb dn dnb                        pfd
xcp     vdda vss up upb dn dnb i_cp hold vmid vctl           cp
xlpf    vctl vss                                             lpf

* -----------------------------------------------------------------------------
* Oscillator and duty trim
* -----------------------------------------------------------------------------
xring   vddo vss vctl i_osc b0 b1 b2 b3 osc                  ring
xdtrim  vddo vss osc t0 t1 t2 t3 t4 t5 clk clkb              dtrim

* -----------------------------------------------------------------------------
* Four phases, selector, former and counter
* -----------------------------------------------------------------------------
xdiv2   vddd vss clk clkb div_rst p0 p90 p180 p270           div2
xpsel   vddd vss p0 p90 p180 p270 s0 s1 s2 s3 sel            psel
xformer vddd vss sel q1 q2 fb k0 k1 k2 k3 div_rst
+       p0 p90 p180 p270 s0 s1 s2 s3                         former
xdiv8   vddd vss sel div_rst q1 q2 fb                        div8

* -----------------------------------------------------------------------------
* Output buffers, dummies on p180 and p270 for equal phase loads
* -----------------------------------------------------------------------------
xbuf_i  vddb vss p0   clk_i                                  obuf
xbuf_q  vddb vss p90  clk_q                                  obuf
xbuf_d2 vddb vss p180 dummy180                               obuf
xbuf_d3 vddb vss p270 dummy270                               obuf

* -----------------------------------------------------------------------------
* Quadrature sensor at the spine ends
* -----------------------------------------------------------------------------
xqsense vdda vss iq_i iq_q cmp_clk iq_late                   qsense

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
