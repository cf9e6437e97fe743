divider bench: phase-switching divider from the duty trim, every k, and from the ring at band 0
* =============================================================================
* divider.sp           divider chain at 800 and 1000 MHz and ring overspeed
* =============================================================================

* -----------------------------------------------------------------------------
* Cases
* -----------------------------------------------------------------------------
* cases is a bit mask of the runs: 1 at flow, 2 at fhigh, 4 from the ring.
* The ring sets its own frequency. fring places the ratio writes and the end
* of the ring run a little below the ring's slowest end of each corner, chosen
* by vdd (1304, 1590 and 1956 MHz at ss, tt and ff, 125 C), and fstep sets
* its step at 1/50 of a period, which fits the ring at ss. The ring runs
* faster at tt and ff, where it gets fewer steps.
.param flow    = 800
.param fhigh   = 1000
.param fring   = {vdd < 1.75 ? 1350 : vdd > 1.85 ? 1900 : 1550}
.param fstep   = 1400
.param cases   = 7
.param ringon  = 0
.param fosc    = {flow}
.param tper    = {1u/fosc}
.param trst    = 3n
.param tr      = 200p
.param tfirst  = {trst + 2*tper}
.param tstep   = {ringon > 0.5 ? 0.02u/fstep : tper/50}

* k sweep: kstart in the first period, kstep more in each next one, nper
* periods judged and extra oscillator periods to close the last one
.param kstart  = 0
.param kstep   = 1
.param nper    = 9
.param extra   = 2
.param tstop   = {tfirst + tper*(nper*(16 + kstart/2) + kstep*nper*(nper - 1)/4 + extra)}

* Ratio write j lands in the middle of feedback period j - 1. A write past
* the last period repeats its code.
.func code(j) {min(kstart + kstep*min(j, nper - 1), 8)}
.func tk(j) {tfirst + tper*((j - 1)*(16 + kstart/2) + kstep*(j - 1)*(j - 2)/4 + 8 + code(j - 1)/4)}
.func bit0(c) {c - 2*floor(c/2)}
.func bit1(c) {floor(c/2) - 2*floor(c/4)}
.func bit2(c) {floor(c/4) - 2*floor(c/8)}
.func bit3(c) {floor(c/8) - 2*floor(c/16)}

* run lengths and the mask, read by the control section
vstep step  0 {tstep}
vstop stop  0 {tstop}
vmask mask  0 {cases}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vddo  vddo  0 {vdd}
vddd  vddd  0 {vdd}
vddb  vddb  0 {vdd}

* -----------------------------------------------------------------------------
* Reset, trim code 32 and ratio writes
* -----------------------------------------------------------------------------
vrst  rsts  0 pwl(0 {vdd} {trst} {vdd} {trst + 100p} 0)
rrst  rsts  rst 200
rt0   t0    0    1k
rt1   t1    0    1k
rt2   t2    0    1k
rt3   t3    0    1k
rt4   t4    0    1k
rt5   t5    vddo 1k

vk0   k0s   0 pwl(0 {vdd*bit0(code(0))}
+ {tk(1)} {vdd*bit0(code(0))} {tk(1) + tr} {vdd*bit0(code(1))}
+ {tk(2)} {vdd*bit0(code(1))} {tk(2) + tr} {vdd*bit0(code(2))}
+ {tk(3)} {vdd*bit0(code(2))} {tk(3) + tr} {vdd*bit0(code(3))}
+ {tk(4)} {vdd*bit0(code(3))} {tk(4) + tr} {vdd*bit0(code(4))}
+ {tk(5)} {vdd*bit0(code(4))} {tk(5) + tr} {vdd*bit0(code(5))}
+ {tk(6)} {vdd*bit0(code(5))} {tk(6) + tr} {vdd*bit0(code(6))}
+ {tk(7)} {vdd*bit0(code(6))} {tk(7) + tr} {vdd*bit0(code(7))}
+ {tk(8)} {vdd*bit0(code(7))} {tk(8) + tr} {vdd*bit0(code(8))})
vk1   k1s   0 pwl(0 {vdd*bit1(code(0))}
+ {tk(1)} {vdd*bit1(code(0))} {tk(1) + tr} {vdd*bit1(code(1))}
+ {tk(2)} {vdd*bit1(code(1))} {tk(2) + tr} {vdd*bit1(code(2))}
+ {tk(3)} {vdd*bit1(code(2))} {tk(3) + tr} {vdd*bit1(code(3))}
+ {tk(4)} {vdd*bit1(code(3))} {tk(4) + tr} {vdd*bit1(code(4))}
+ {tk(5)} {vdd*bit1(code(4))} {tk(5) + tr} {vdd*bit1(code(5))}
+ {tk(6)} {vdd*bit1(code(5))} {tk(6) + tr} {vdd*bit1(code(6))}
+ {tk(7)} {vdd*bit1(code(6))} {tk(7) + tr} {vdd*bit1(code(7))}
+ {tk(8)} {vdd*bit1(code(7))} {tk(8) + tr} {vdd*bit1(code(8))})
vk2   k2s   0 pwl(0 {vdd*bit2(code(0))}
+ {tk(1)} {vdd*bit2(code(0))} {tk(1) + tr} {vdd*bit2(code(1))}
+ {tk(2)} {vdd*bit2(code(1))} {tk(2) + tr} {vdd*bit2(code(2))}
+ {tk(3)} {vdd*bit2(code(2))} {tk(3) + tr} {vdd*bit2(code(3))}
+ {tk(4)} {vdd*bit2(code(3))} {tk(4) + tr} {vdd*bit2(code(4))}
+ {tk(5)} {vdd*bit2(code(4))} {tk(5) + tr} {vdd*bit2(code(5))}
+ {tk(6)} {vdd*bit2(code(5))} {tk(6) + tr} {vdd*bit2(code(6))}
+ {tk(7)} {vdd*bit2(code(6))} {tk(7) + tr} {vdd*bit2(code(7))}
+ {tk(8)} {vdd*bit2(code(7))} {tk(8) + tr} {vdd*bit2(code(8))})
vk3   k3s   0 pwl(0 {vdd*bit3(code(0))}
+ {tk(1)} {vdd*bit3(code(0))} {tk(1) + tr} {vdd*bit3(code(1))}
+ {tk(2)} {vdd*bit3(code(1))} {tk(2) + tr} {vdd*bit3(code(2))}
+ {tk(3)} {vdd*bit3(code(2))} {tk(3) + tr} {vdd*bit3(code(3))}
+ {tk(4)} {vdd*bit3(code(3))} {tk(4) + tr} {vdd*bit3(code(4))}
+ {tk(5)} {vdd*bit3(code(4))} {tk(5) + tr} {vdd*bit3(code(5))}
+ {tk(6)} {vdd*bit3(code(5))} {tk(6) + tr} {vdd*bit3(code(6))}
+ {tk(7)} {vdd*bit3(code(6))} {tk(7) + tr} {vdd*bit3(code(7))}
+ {tk(8)} {vdd*bit3(code(7))} {tk(8) + tr} {vdd*bit3(code(8))})
* k bus from the logic, source and wire
rk0   k0s   k0 1k
rk1   k1s   k1 1k
rk2   k2s   k2 1k
rk3   k3s   k3 1k
ck0   k0    0  5f
ck1   k1    0  5f
ck2   k2    0  5f
ck3   k3    0  5f

* -----------------------------------------------------------------------------
* Chain, wired as at the top level
* -----------------------------------------------------------------------------
xdtrim  vddo 0 osc t0 t1 t2 t3 t4 t5 clk clkb              dtrim
xdiv2   vddd 0 clk clkb rst p0 p90 p180 p270               div2
xpsel   vddd 0 p0 p90 p180 p270 s0 s1 s2 s3 sel            psel
xformer vddd 0 sel q1 q2 fb k0 k1 k2 k3 rst
+       p0 p90 p180 p270 s0 s1 s2 s3                       former
xdiv8   vddd 0 sel rst q1 q2 fb                            div8
xpfd    vddd 0 0 fb up upb dn dnb                          pfd
xbuf_i  vddb 0 p0   clk_i                                  obuf
xbuf_q  vddb 0 p90  clk_q                                  obuf
xbuf_d2 vddb 0 p180 dummy180                               obuf
xbuf_d3 vddb 0 p270 dummy270                               obuf

* -----------------------------------------------------------------------------
* Wire loads of the top level, spines lumped
* -----------------------------------------------------------------------------
cw_osc   osc      0  4f
cw_clk   clk      0  8f
cw_clkb  clkb     0  8f
cw_p0    p0       0  6f
cw_p90   p90      0  6f
cw_p180  p180     0  6f
cw_p270  p270     0  6f
cw_s0    s0       0  4f
cw_s1    s1       0  4f
cw_s2    s2       0  4f
cw_s3    s3       0  4f
cw_sel   sel      0  20f
cw_q1    q1       0  4f
cw_q2    q2       0  6f
cw_fb    fb       0  10f
cw_up    up       0  3f
cw_upb   upb      0  3f
cw_dn    dn       0  3f
cw_dnb   dnb      0  3f
cw_i     clk_i    0  200f
cw_q     clk_q    0  200f
cw_d180  dummy180 0  20f
cw_d270  dummy270 0  20f

* -----------------------------------------------------------------------------
* Clock into the duty trim
* -----------------------------------------------------------------------------
* Ring output stage replaced by a 200 ohm source whose edges take 48 ps
* from 10 to 90 %, as a 60 ps ramp does. It is a smooth square wave because
* a pulse source sets four breakpoints a period, and the steps that restart
* after each of them cost a fifth of the run. It is cut off by 1 Gohm and
* held at 0 in the ring case.
.param omega   = {2*3.14159265/tper}
.param sharp   = {2.2/(omega*48p)}
bosc  oscs  0 v = {vdd*(1 - ringon)/2}*(1 + tanh({sharp}*sin({omega}*(time - {tper/4 + 30p}))))
rosc  oscs  osc {ringon > 0.5 ? 1g : 200}

* KLU gives the same time points and figures as the default solver, faster
.options klu
.save v(osc) v(p0) v(p90) v(p180) v(p270) v(s0) v(s1) v(s2) v(s3) v(sel) v(fb)
+ v(k0) v(k1) v(k2) v(k3)

* -----------------------------------------------------------------------------
* Ring case
* -----------------------------------------------------------------------------
* The source runs leave out this section from vdda to rring (see Runs), so
* the ring, bias and pump must stay between those two lines.
* ring fed by the bias cell at band 0 with vctl at vdd, pump as the i_cp load
vdda  vdda  0 {vdd}
vddr  vddr  0 pwl(0 0 0.5n {vdd})
ven   ens   0 {vdd}
ren   ens   en 1k
xbias vdda  0 en icp iosc vmid bias
xcp   vdda  0 0 vdda 0 vdda icp 0 vmid vctl cp
vctl  vctl  0 {vdd}
rb0   b0    0 1k
rb1   b1    0 1k
rb2   b2    0 1k
rb3   b3    0 1k
xring vddr  0 vctl iosc b0 b1 b2 b3 oscr ring
rring oscr  osc 1

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
option numdgt = 7
let runs = @vmask[dc]

* The ring starts from a supply ramp and runs at its settled amplitude
* within 2 ns, so the chain is held in reset for 6 ns. The ring run judges
* k = 0 to 4, and its extra periods let the slowest ring of the corner close
* the fifth one.
if floor(runs/4) > 0.5
  alterparam fosc = {fring}
  alterparam ringon = 1
  alterparam trst = 6n
  alterparam nper = 5
  alterparam extra = 7
  reset
  let step = @vstep[dc]
  let stop = @vstop[dc]
  tran $&step $&stop
  wrdata run_ring.txt v(osc) v(p0) v(p90) v(p180) v(p270) v(s0) v(s1) v(s2) v(s3) v(sel) v(fb) v(k0) v(k1) v(k2) v(k3)
  destroy all
end

* The source runs are a second circuit without the ring, bias and pump,
* which would cost a fifth of their time unpowered. It is this run's own
* deck, as sign-off wrote it with the models, temperature, supply and cells,
* less the ring case (vdda to rring) and this control section, wherever
* sign-off places its own lines. A cut that misses either end leaves no
* file, and the include fails the run.
if runs - 4*floor(runs/4) > 0.5
  shell rm -f chain.sp
  shell awk -f $ROOT/tools/chaincut.awk run.sp
  remcirc
  circbyline divider bench, source runs
  circbyline .include chain.sp
  circbyline .end
end

* A chain that stops before the fourth fb rise at 800 MHz has failed the
* count whatever follows (dividermeas counts each period short of four as an
* error), so the 1000 MHz run is left out and runs says so.
if runs - 2*floor(runs/2) > 0.5
  let step = @vstep[dc]
  let stop = @vstop[dc]
  tran $&step $&stop
  wrdata run_low.txt v(osc) v(p0) v(p90) v(p180) v(p270) v(s0) v(s1) v(s2) v(s3) v(sel) v(fb) v(k0) v(k1) v(k2) v(k3)
  let half = @vddd[dc]/2
  let fourth = 0
  meas tran fourth when v(fb)=$&half rise=4
  if fourth = 0
    if floor(runs/2) - 2*floor(runs/4) > 0.5
      let runs = runs - 2
      echo "divider: fewer than four fb rises at 800 MHz, the 1000 MHz run is left out"
    end
  end
  destroy all
end

if floor(runs/2) - 2*floor(runs/4) > 0.5
  alterparam fosc = {fhigh}
  reset
  let step = @vstep[dc]
  let stop = @vstop[dc]
  tran $&step $&stop
  wrdata run_high.txt v(osc) v(p0) v(p90) v(p180) v(p270) v(s0) v(s1) v(s2) v(s3) v(sel) v(fb) v(k0) v(k1) v(k2) v(k3)
  destroy all
end
echo "runs = $&runs"
.endc
.end
