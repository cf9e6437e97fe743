atilt_ctrl: control logic
=========================

1. Design
---------

atilt_ctrl is synthesisable SystemVerilog in one file, ``rtl/atilt_ctrl.sv``,
clocked by the 50 MHz reference. It holds the start-up sequencer, the band
search, the quadrature trim, lock detection and the register block.

Reset holds en low and asserts div_rst and hold with band 8 and trim 32. en
is a flop that is set on the first reference edge after reset, and the bias
starts its 1.5 µs bypass from that edge. BIAS_CYCLES later the divider is
released and the band search starts. Each of
its five steps holds vctl at vmid, waits SETTLE_CYCLES and counts q2, over
COUNT_CYCLES in the first three steps and over CHOICE_COUNT_CYCLES in the last
two. The target is two counts a reference cycle (64 and 128) at every ratio,
because q2 runs at twice the feedback rate. Band 0 is the fastest, so a count
above the target keeps the bit under trial and moves the search towards slower
codes. Four binary steps leave a code whose neighbour lies across the target.
The fifth step counts whichever of the two has not been counted yet, and the
band whose count is nearer the target is kept. A tie keeps the band of the
fourth step. The last two counts are twice as long because each count may read
one high or low with the q2 phase, so two neighbours whose distances from the
target differ by a little more than a count of 64 could swap on a short count.

The loop is then released. Lock windows of LOCK_WINDOW_CYCLES run back to back
from release, and the first window with an exact count (64) ends acquisition.
The trim is a six-step successive approximation from code 32. Each step
applies a trial code, pulses cmp_clk after TRIM_WAIT_CYCLES - 1 cycles and
samples iq_late one cycle later, at the end of the step. The trim code
lengthens the clock's high time, which is the I to Q spacing, so a high
iq_late (Q late) drops the bit under trial. Trial and final codes are clamped
to TRIM_MIN and TRIM_MAX. Lock detection then starts new windows, and lock is
asserted after LOCK_WINDOWS exact windows in a row.

While locked, the windows go on. One window with a count other than 64 asserts
lol, drops lock and starts a new band search. The trim follows the sensor
by single codes. cmp_clk is pulsed every TRIM_WAIT_CYCLES, and the code moves
by one after TRACK_DECISIONS net decisions in one direction, so the code
does not toggle at every decision when it sits at the null.

q2 is counted on its falling edge, because fb toggles on the rising edge of
q2. In lock the falling edge lies a quarter of a feedback cycle (at least
4 ns at every k) from both edges of the reference, while the rising edge that
goes with the falling edge of fb lies close to the falling edge of the
reference. The count is a 10-bit Gray counter in the q2 domain. Both stages of
its synchroniser sample on the falling edge of the reference, so every window
starts and ends on a falling edge.

A RATIO write starts a new band search and leaves en high. k is not changed at
the write. fb is divided by two in its own domain and synchronised, and k is
loaded on the falling edge of the reference after a synchronised edge. In lock
that is half a reference period from the terminal count that samples k. While
div_rst is asserted, or when fb has not toggled for 16 cycles, k is loaded at
once. The first settling step of the search ends only once k has been loaded.

A CTRL restart and a power-down take en low, and the sequencer returns to the
bias wait with the reset codes. en stays low for at least BIAS_OFF_CYCLES (and
for as long as power_down is set), which empties the bias's timer, so that the
next rise of en through the same flop opens a whole bypass. The bias wait and
the search then follow as after reset. The shortest off time is the 0.3 µs
power-down that the bias bench's repower row covers.

cal_fail is asserted when lock is not reached within LOCK_TIMEOUT_CYCLES of
release. The sequencer then stops with the loop released and waits for a
restart, a RATIO write or a reset. cal_fail is also asserted, together with the
trim-limit status bit, when the trim ends at TRIM_MIN or TRIM_MAX and one more
comparison at that code still points beyond it. Lock detection and tracking go
on in that case.

A target just beyond the reach of the chosen band leaves the loop railed at
the end of its control range with a frequency error below one count in two
windows. Such a loop can pass the lock windows, then slips a count every few
windows, loses lock, and the new search comes back to the same band. Because
the timeout starts again at each release, the losses of lock at one band are
counted as well. The count is cleared when a search chooses another band, when
lock has been held for RELOCK_CLEAR_WINDOWS windows, and by a RATIO write, a
restart, power-down or reset.

A healthy loop that is disturbed twice within RELOCK_CLEAR_WINDOWS windows
gives the same count of losses as a railed one. So when RELOCK_LIMIT losses
have been seen at one band and the next search ends on that band again, the
neighbour across the target is tried before cal_fail is asserted. That is the
next slower band (a higher code) when the search count of the chosen band was
above 64, and the next faster band when it was below. When the count was
exactly 64, the last losing window decides in the same way. A railed loop
always has its target on the side of the band's reach where it is railed, so
at band 0 or 15 there is no such neighbour, and cal_fail is asserted with the
end band applied. Otherwise the loop is released on the neighbour. If the
neighbour does not lock within LOCK_TIMEOUT_CYCLES, or loses lock before it
has been held for RELOCK_CLEAR_WINDOWS windows, cal_fail is asserted and the
sequencer stops in the fail state with the neighbour applied. The search count
places the target between the vmid frequencies of the chosen band and that
neighbour, so a healthy loop locks again on the neighbour, with the margins
given in section 6. With the band
override there is no search and no neighbour, so cal_fail comes at the
RELOCK_LIMIT-th loss.

The sequencer states, as read in STATUS, are listed below.

===== ======== ============================================================
Code  State    Outputs and action
===== ======== ============================================================
0     bias     div_rst and hold asserted, bias off or bias wait
1     settle   hold asserted, band under trial applied
2     count    hold asserted, q2 counted
3     acquire  loop released, windows until one is exact
4     trim     successive approximation on iq_late
5     check    one comparison at a limit code
6     detect   windows until LOCK_WINDOWS in a row are exact
7     locked   lock asserted, windows and trim tracking
8     fail     cal_fail asserted, loop released, sequencer stopped
===== ======== ============================================================

2. Ports
--------

The ports are listed below.

============== ========= ===================================================
Port           Direction Function
============== ========= ===================================================
clk_ref        input     50 MHz reference, the logic's clock
rst_n          input     asynchronous reset, low is reset
fb             input     feedback clock from div8
q2             input     sel/4 from div8, counted on its falling edge
iq_late        input     sensor output, high when Q lags I by more than 90°
cfg_we         input     register write, sampled on the rising edge
cfg_addr[2:0]  input     register address
cfg_wdata[7:0] input     register write data
cfg_rdata[7:0] output    register at cfg_addr, one rising edge later
en             output    bias enable, low in reset, from a flop
div_rst        output    divider reset
hold           output    holds vctl at vmid and stops the pump
band[3:0]      output    band code, 0 fastest
trim[5:0]      output    duty trim code, 32 is the centre
k[3:0]         output    rotations per feedback cycle, 0 to 8
cmp_clk        output    comparator clock, one reference cycle high
lock           output    lock detected
lol            output    loss of lock seen since it was last cleared
cal_fail       output    calibration failed
============== ========= ===================================================

3. Registers
------------

A write takes effect on the rising edge of clk_ref where cfg_we is high. Reads
of RATIO, BAND and TRIM return the values in use at the k, band and trim
outputs, so they show the result of the search and trim. The register map is
given below.

======= ===== ==================== ===== ==================================================
Address Bits  Field                Reset Function
======= ===== ==================== ===== ==================================================
0       3:0   RATIO.k              0     N = 16 + k/2, values above 8 taken as 8, a write
                                         starts a new search
1       3:0   BAND.band            8     band used while the band override is set
2       5:0   TRIM.trim            32    trim code used while the trim override is set
3       0     CTRL.band_override   0     no search, and no hold after the bias wait
3       1     CTRL.trim_override   0     no trim search or tracking
3       2     CTRL.pause           0     sequencer stopped, its step restarts on release
3       3     CTRL.track_off       0     no trim tracking in lock
3       4     CTRL.power_down      0     en low, sequencer back to the bias wait
3       7     CTRL.restart         0     written as 1 to take en low for
                                         BIAS_OFF_CYCLES and start again from
                                         the bias wait, reads 0
4       0     STATUS.lock          0     lock
4       1     STATUS.lol           0     loss of lock, cleared by writing 1
4       2     STATUS.cal_fail      0     calibration failed
4       3     STATUS.trim_limit    0     cal_fail came from the trim limit
4       7:4   STATUS.state         0     sequencer state
======= ===== ==================== ===== ==================================================

Note that the overrides must be written during the bias wait, or together with
the restart bit, to skip a search that is already under way. A RATIO write
during the bias wait is taken by the search that follows and starts no second
one.

4. Parameters
-------------

The sequencer counts are module parameters, one a line in the module header.
The phase-domain model reads them from the file, so they are given only there.
Their use is listed below.

==================== ======= ================================================
Parameter            Default Use
==================== ======= ================================================
BIAS_CYCLES          30      bias wait after reset
SETTLE_CYCLES        8       hold settling before each search count
COUNT_CYCLES         32      first three search counts, target 2·COUNT_CYCLES
CHOICE_COUNT_CYCLES  64      last two search counts, target
                             2·CHOICE_COUNT_CYCLES
TRIM_STEPS           6       trim decisions from bit 5 down
TRIM_WAIT_CYCLES     8       length of a trim step and of a tracking decision
LOCK_WINDOW_CYCLES   32      lock window, exact count 2·LOCK_WINDOW_CYCLES
LOCK_WINDOWS         2       exact windows in a row for lock
LOCK_TIMEOUT_CYCLES  400     release to lock, else cal_fail
TRIM_MIN, TRIM_MAX   0, 63   trim clamp
TRACK_DECISIONS      4       net decisions for one tracking step
RELOCK_LIMIT         2       losses of lock at one band before its neighbour
                             across the target is tried
RELOCK_CLEAR_WINDOWS 256     windows of held lock that clear the losses and
                             accept that neighbour
BIAS_OFF_CYCLES      15      shortest time en is low after a power-down or a
                             CTRL restart
==================== ======= ================================================

From the release of reset, lock takes the cycle that sets en, BIAS_CYCLES,
three counts of SETTLE_CYCLES plus COUNT_CYCLES, two of SETTLE_CYCLES plus
CHOICE_COUNT_CYCLES, the acquisition rounded up to whole windows, TRIM_STEPS
times TRIM_WAIT_CYCLES and LOCK_WINDOWS windows. At the defaults that is 439
cycles (8.78 µs) with one window of acquisition.

5. Logic bench
--------------

The bench ``logic`` (``make logic``) compiles the file in Icarus and runs two
parts. The reset test ``tests/logic/reset_tb.sv`` holds rst_n low, releases
it, runs the sequence to lock with an oscillator at exactly 16 times the
reference, writes every register, resets again while running, and counts
unknown outputs at every reference edge and rising edges at which en is high
while rst_n is low. The bench fails on either. The self-checking cases in
``tests/logic/ctrl_cases.py`` run in cocotb around the plant in
``model/plant.py``. The trim cases run a second time on a build with TRIM_MIN
8 and TRIM_MAX 53.

The plant takes the ring's band table at a corner from
``tests/cases/band_table_CORNER.txt``, in lines ``band B f_mhz f0 f1 f2 f3
f4`` with the frequency in MHz at vctl 0.45, 0.65, 0.85, 1.05 and 1.25 V. The
tables are made by ``make band-tables`` from the ring bench (schematic) at tt
27 °C, ss 125 °C and ff -40 °C. The ring's frequency is interpolated between
those points, and vctl is held within 0.45 to 1.25 V, so the loop locks only
where the target lies within the band's reach. The loop is a tri-state
detector, a 40 µA pump and the filter's 33 kΩ, 10 pF and 0.53 pF, which gives
a crossover near 2 MHz at tt. hold pulls vctl to 0.85 V with a 30 ns time
constant. The divider lengthens the first k of eight selector cycles by half
an oscillator period and makes the fb and q2 edges of the TSPC divide-by-8. k
is sampled at each terminal count. The sensor's spacing error is 0.54° a code
from code 32 plus an offset, averaged with a 30 ns time constant, and iq_late
is its sign 1 ns after the rising edge of cmp_clk.

The cases and what each one checks are listed below. Every case also checks
that k never changes within 3 ns of a terminal count. A case that scales a
band table takes the scale from the table itself, so that its target keeps the
same margin to the bands' reach whatever range the ring bench gives, and it
fails if that margin is not there.

================================ ==========================================================
Case                             Expectation
================================ ==========================================================
startup, tt, ss, ff, k = 0 to 8  lock within 15 µs of reset, no cal_fail, band within one
                                 count of the nearest at vmid and able to reach the target,
                                 trim within one code of the null, plant phase error
                                 under 1 ns
target_between_bands             target midway between bands 6 and 7, one of them, lock
target_in_band_0, _15            the end bands are chosen, lock
no_band_fast_enough, _slow       tt table scaled to put the target 15 % beyond every
                                 band's reach (at least 10 %), band 0 or 15, cal_fail
                                 within 15 µs, no lock, state 8, hold low, no trim limit
just_too_fast_at_band_15         target 0.3 % beyond the reach of band 15 at k = 0, lock
                                 asserted and lost RELOCK_LIMIT times on that band, a
                                 new search after the last loss, then cal_fail within
                                 40 µs of reset, state 8, lock and hold low, band kept
just_too_slow_at_band_0          the same at band 0 and k = 8
trim_at_low_limit, _high         sensor offset of ±30°, trim at TRIM_MIN or TRIM_MAX,
                                 cal_fail and the trim-limit bit, lock still reached
ratio_write_16_to_20             new search, lock at k = 8 on the right band, no lol
loss_of_lock                     ring slowed in lock until the target lies 5 % above the
                                 band's reach, lol, new search, lock on a faster band
relock_after_glitches            ring 10 % slower in lock until lock drops, twice, with
                                 1.1 RELOCK_CLEAR_WINDOWS windows of lock between, new
                                 search and lock on the same band each time, no cal_fail
relock_after_close_slowdowns     tt, k = 4, lock on band 5, ring 10 % slower for one lock
                                 window, twice, 100 µs apart, loss of lock and a new
                                 search each time, lock again on band 5 after the first
                                 and on band 6 (across the target) after the second, lock
                                 held 2 µs later, no cal_fail
relock_step_out_of_reach         the same with band 6 scaled until the target lies 0.3 %
                                 above its reach, cal_fail within 40 µs of the second
                                 slowdown, state 8, lock and hold low, band 6 kept
reference_jitter_k0              30 ps rms edge jitter, lock held for 20 µs
reference_duty_56_jitter_k4      duty 55.6 % and jitter, lock held for 20 µs
reference_duty_45_jitter_k8      duty 45 % and jitter, lock held for 20 µs
trim_tracking_warming            offset drifting by -0.25° a µs for 30 µs, trim within two
                                 codes of the null, single-code steps, lock held
band_and_trim_override           codes from the registers, lock, then a RATIO write from
                                 18 to 19 that locks again on the same band, with no hold
                                 after the bias wait and no cmp_clk
en_in_reset_and_after            en low from the start of reset, its one rise on the first
                                 reference edge after reset, div_rst released at least
                                 BIAS_CYCLES later, en held through lock
restart_opens_bypass             CTRL restart in lock, en low for exactly BIAS_OFF_CYCLES
                                 from the write with div_rst and hold asserted and lock
                                 low, one rise, a whole bias wait, lock again
power_down_opens_bypass          2 µs power-down in lock, en back on the edge after the
                                 clearing write, then a one-cycle power-down that still
                                 keeps en low for exactly BIAS_OFF_CYCLES, a whole bias
                                 wait and lock after each
================================ ==========================================================

In the first two reference cases the falling edge of the reference lies on
the q2 edge that is not counted. A counter on the rising edge of q2 failed both
of them, and the band search with its sign reversed (the bench's planted fault)
failed 51 of the 52 cases. The former RTL, with en the complement of
power_down, left en high at 15 rising edges of the reset test's two resets. The RTL without the count of losses failed both just-out-of-reach cases
(eight locks in 80 µs and no cal_fail), and the RTL without the clear after a
held lock failed relock_after_glitches. The RTL that asserted cal_fail as soon
as the search came back to a band with RELOCK_LIMIT losses failed both
relock cases, with cal_fail at 114.46 µs on band 5 in
relock_after_close_slowdowns.

The results of ``make logic`` are given below. They come from RTL simulation
around the plant, whose band tables come from the ring schematic at each
corner's own temperature, in the logic bench run of this design. Lock times
count from the start of the run, and reset is released at 0.1 µs.

=============================== =============== =====================================
Figure                          Value           Condition
=============================== =============== =====================================
logic.failures                  0               52 cases, default and clamped builds
logic.cases                     52
logic.unknown_outputs           0               5134 samples, reset test
en high in reset                0               rising edges, reset test
lock, tt, k = 0 to 8            8.88 to 9.53 µs bands 8 to 3
lock, ss, k = 0 to 8            8.88 to 9.53 µs bands 3 to 0
lock, ff, k = 0 to 8            8.88 to 9.52 µs bands 14 to 8
cal_fail, 0.3 % beyond band 15  26.80 µs        tt, k = 0, locks at 9.52 and 20.89 µs
cal_fail, 0.3 % beyond band 0   25.53 µs        tt, k = 8, locks at 8.88 and 18.96 µs
lock after two slowdowns        119.28 µs       tt, k = 4, band 6, locks at 8.89 and
                                                20.25 µs on band 5, slowdowns at 10.89
                                                and 110.89 µs
cal_fail, neighbour too slow    121.84 µs       tt, k = 4, lock on band 6 at 119.92 µs
Wall time                       26 s            whole bench, machine shared
=============================== =============== =====================================

6. Limits
---------

Lock is declared on frequency, with a resolution of one count in 64 a
window, so a loop that is still pulling in or that is railed just short of its
target can pass two exact windows. A loop that pulls in holds lock. A railed
loop loses it again and is stopped by the count of losses at its band. That
count is cleared after RELOCK_CLEAR_WINDOWS windows of lock, so a loop that
slips less than about one count in 256 windows (a frequency error near
60 ppm) can still lock, lose lock and search again without cal_fail. The two
just-out-of-reach cases, run once with the target 0.05 % beyond band 15 or
band 0 (tt), ended in cal_fail at 29.98 and 28.71 µs.

A healthy loop disturbed twice within RELOCK_CLEAR_WINDOWS windows moves to
the neighbour across the target, and a third loss of lock within
RELOCK_CLEAR_WINDOWS windows after that ends in cal_fail. When the search
count of the chosen band lies a whole count or more from 64, that neighbour
reaches the target with a margin of at least 1.8 % (ss, k = 7) for every band
the search chooses at k = 0 to 8 on the three tables. When the count reads 64,
the losing window chooses the side, and on the ss table the neighbour can then
miss the target, by 0.8 % at k = 6 (band 1 to band 0) and by 0.4 % at k = 4
(band 2 to band 3). Two disturbances within RELOCK_CLEAR_WINDOWS windows would
end in cal_fail there. These margins were worked out from the band tables and
have not been simulated.

The logic has been simulated at RTL only. No gate-level run has been made,
and the flow for the logic is not part of this bench.
