# atilt-quad

atilt-quad is a 400 to 500 MHz quadrature clock generator for the fabric of a
network-on-chip, on SKY130 at 1.8 V. A charge-pump PLL multiplies a 50 MHz
reference to 800 to 1000 MHz in a three-stage current-starved ring, and a static
divide-by-2 turns that into four phases. I and Q leave through inverter buffers
into 200 fF of clock spine each. The feedback divider switches phases: a
transmission-gate selector picks one of the four phases, a TSPC divide-by-8
counts it, and a control-impulse former rotates the selection forward by 90° in
the first k of every eight selector cycles, so the ratio is N = 16 + k/2 from 16
to 20 in steps of 0.5.

```
 ref -> PFD -up/dn-> CP -> LPF -vctl-> RING -> DTRIM -clk/clkb-> DIV2 -p0 p90 p180 p270-> OBUF -> clk_i, clk_q
         ^            ^ hold     band[3:0]-'    trim[5:0]-'          |                      |
         |           BIAS                                            v                      v
         '------ fb <- DIV8 <- sel <- PSEL <- s0..s3 <- FORMER <- k[3:0]          QSENSE -> iq_late
```

## 1. Results

The whole loop is built as transistor circuits, one xschem cell a block, with
the control logic `atilt_ctrl` in SystemVerilog and a phase-domain model in
Python. The datasheet gives every row of the specification and of the project's
configuration at tt, ss and ff with the run that made it (section 6), and each
block description its full tables. Figures come from the schematic (transistor
netlists with junction areas and estimated wire loads) unless they are marked
as the model's. The table below and the loop's rows come from the schematics.
The divide-by-2, selector and former are drawn in Magic, pass DRC and LVS, and
are judged on their extracted netlists in configurations of their own, whose
figures are marked extracted below.

The table below gives the main rows at each corner, as the worst figure over
the corner's temperature ends or mismatch samples. Every figure comes from one
whole sign-off run (`.ci/run` on a clean clone) of this design, after the
sensor's latch was put behind inverters and the benches were shortened a third
time. The datasheet, section 6, has every row.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| Oscillator range over bands, -40 and 125 °C | 507 to 1418 MHz | 390 to 1196 MHz | 693 to 1734 MHz | covers 800 to 1000 MHz |
| Least band overlap | 8.76 % | 8.34 % | 8.81 % | 5 % |
| Divider ratio errors, every k at 800 and 1000 MHz, -40 and 125 °C | 0 | 0 | 0 | 0 |
| Divider errors, ring at its fastest, -40 and 125 °C | 0 | 0 | 0 | 0 |
| Crossover (model) | 1.92 to 2.11 MHz | 1.78 to 1.98 MHz | 1.96 to 2.21 MHz | 1.5 to 3 MHz |
| Phase margin (model) | 53.6° | 53.4° | 52.3° | 50° |
| Lock from reset (model) | 9.40 µs | 9.40 µs | 10.04 µs | 15 µs |
| Lock from preset, ratio 18, loop bench | 0.22 µs | 0.24 µs | 0.28 µs | 10 µs |
| Reference spur, loop bench | -66.43 dBc | -61.76 dBc | -67.71 dBc | -35 dBc |
| Model against loop, ratio step | 2.77 % | 3.02 % | 2.50 % | 20 % |
| I/Q spacing after trim, 16 samples | 1.83° | 1.94° | 1.81° | 3° |
| Output duty error, 16 samples | 0.42 % | 1.11 % | 0.92 % | 1.5 % |
| Sensor decision offset, sigma of 16 samples | 0.248° | 0.276° | 0.187° | 0.35° |
| Sensor decision memory, 16 samples | 0° | 0° | 0° | ±0.05° |

At tt the lock bench locks from preset in 0.41 µs at ratio 16 and 0.59 µs at
ratio 20, and the schematic cells draw 4.39 mW at 500 MHz at ratio 20 (limit
9 mW, stretch 6 mW); the wiring of the drawn divide-by-2, selector and former is
not included. The logic's self-checking bench runs 52 cases with no failure, and
its reset test finds no unknown output and no en edge during reset. The loop bench
makes one whole transistor run a corner, with the logic in Icarus through
d_cosim driving en, the divider reset, the codes and the sensor clock: preset
codes, lock, then a ratio write from 18 to 19. Jitter and the logic's OpenROAD
flow are not built yet.

The lock transient at tt is drawn from the lock runs of the whole sign-off run
above by `tools/lockplot.py`, and the ratio step from its loop runs by
`tools/stepplot.py`.

![Lock transient at tt](doc/img/lock_transient.png)

![Ratio step 18 to 19, transistors against the model](doc/img/loop_step.png)

The drawn cells' own rows on their extractions are given below, from
`signoff run` of each cell's configuration, with the bench's neighbours as
schematics. The datasheet (section 6) sets each against the schematic.

| Row (extracted) | tt | ss | ff | Limit |
|---|---|---|---|---|
| div2: I and Q high-time difference at p0, p90 | 0.63 ps | 2.98 ps | 1.28 ps | 3 ps |
| div2: start failures at the ring's fastest clock | 14 | 15 | 16 | 0 (pending) |
| psel: shortest sel pulse, ring's fastest clock | 90.58 % | 92.69 % | 89.43 % | 80 % of the period |
| former: clear margin, ring's fastest clock | -7.38 ps | -129.37 ps | -17.39 ps | 30 ps (pending) |

The divide-by-2's release flop and the former's hand-over are too slow with
their wiring (notes on the divide-by-2's release flop and on the former's
wiring), so the models configuration still simulates all three cells as
schematics. One whole run with the drawn selector alone in it did not hold
lock at tt, ratio 20, and read count errors in the loop run at ss, for a cause
not found (pending, review_extracted_loop).

![The drawn divide-by-2, selector and former, drawn from their GDS by tools/layoutplot.py](doc/img/layout.png)

Every row not met and every part not built stands in `signoff/pending`, which
CI prints, so the sign-off verdict is SIGNOFF OPEN.

The benches, with the number of runs CI makes (fault reruns included) and the
wall time of a run in the whole sign-off run above, are given below. That run
had the machine to itself and ran at most eight simulations at a time on eight
cores, so a run's wall time is close to its CPU time (the loop bench measures
its own, 960 to 1214 s).

| Bench | What a run does | Runs in CI | Wall time a run |
|---|---|---|---|
| quad | settled ring to spines, the logic's search with early decisions and its tracking, 16 samples a corner, and the drift case | 48 + 3 | 91 to 352 s |
| loop | the blocks the comparison needs, the model, and the whole transistor loop with the logic in d_cosim, released at 40 ns from a settled ring, response window timed by the model | 3 | 962 to 1218 s |
| lock | whole transistor loop from preset to 0.1 µs past lock and hold, 20 ps steps, tt, ratios 16 and 20 | 2 | 627 to 773 s |
| divider | the ring at its fastest, then every k at 800 and 1000 MHz from dtrim on the chain alone, -40 and 125 °C | 6 + 6 (fault) | 101 to 170 s |
| model | block measurements and the phase-domain model | 3 + 3 (fault) | 93 to 143 s |
| ring | 16 bands at five vctl points, fed by the bias cell | 6 | 77 to 113 s |
| dtrim, dtrim_speed | every code from the ring; codes at the fastest clock | 6, 6 | 85 to 100 s, 32 to 48 s |
| drift | ring fed by the bias at both temperature ends | 3 | 74 to 123 s |
| qsense | decision offset on a skew ramp through the comparator and the decision memory, 16 samples a corner | 48 | 13 to 17 s |
| div2, bias | worst-period high times and the start case; currents after ramps and power-downs | 9, 6 | 19 to 34 s, 25 to 36 s |
| logic | self-checking bench and reset test | 1 + 1 (fault) | 36 s |
| div2 (div2.toml) | the div2 bench on the drawn divide-by-2: high times, start | 6 | 16 to 24 s |
| divider (psel.toml, former.toml) | the divider bench's ring run on the drawn selector, then the drawn former | 3, 3 | 20 to 26 s |

The runs of the clean design add up to 268 minutes of wall time, the quad
bench 125, the loop bench 53 and the lock bench 23 of them. With the fault
reruns, the tests and the set-up, `.ci/run` printed 280.3 CPU-minutes (278.7
user, 1.6 system) and 2693 s of wall time. This is over the 180 CPU-minutes
that CI is budgeted (pending, ci_cpu_budget). Benches that did not change ran
1.03 to 1.87 times as long as in the previous whole run (225.9 CPU-minutes),
so the machine was slower in this run, for a cause not found. By the benches'
own counts of simulated time and time points the changes of this run cut
about 23 minutes from that run's 225.9, to about 203 at its speed (note on
the CI time).
The latest whole run (`.ci/run` on a clean clone, with the drawn cells'
configurations added and the models configuration unchanged) gave every
figure of the table in section 1 again, and printed 184.0 CPU-minutes (182.2
user, 1.8 system) and 1767 s of wall time. A second such run printed 173.1
CPU-minutes (171.5 user, 1.7 system) and 1602 s, and a third, after changes to
documents only, 194.5 CPU-minutes (192.6 user, 1.9 system) and 1850 s; its
report's worst figures equal those of the table in section 1 in every row but
the oscillator range, which the report gives in another form. The machine ran
faster in these three runs than in the run above; the wall times in the table
are that earlier run's. The drawn cells' runs (the last two lines) were timed in their
configurations' own runs, the three at once with two simulations each, not in
the whole run above. `obuf`, `cp` and `pfd` have benches but no row, so sign-off does not run them.

## 2. Set-up and use

The project needs these tools, which the machine image provides: `signoff`
(the project's sign-off command), ngspice 45 (built with Icarus co-simulation),
xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout and the sky130A kit under
`PDK_ROOT`. The logic bench uses cocotb, which `tools/setup.sh` installs from
PyPI with the other Python packages. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. While items stand in `signoff/pending` the verdict is
SIGNOFF OPEN.

Two commands do everything on a fresh machine. The first runs the main job, the
typical lock runs at N = 16 and N = 20, and redraws the lock-transient plot. The
second passes the tests, which run the measurement tests and then `signoff run`
whole on each configuration in `signoff/`.

    tools/setup.sh && make lock
    tools/setup.sh && make test

`.ci/run` calls `tools/setup.sh` and then `make test`. Single benches run
through the sign-off command while designing, for example `make model`,
`make loop`, `make logic`, `make quad` or
`signoff sim signoff/atilt_quad.toml ring --corner ss --at temp=-40`.
`make band-tables` regenerates the logic bench's band tables from the ring
bench. `make layout` draws the divide-by-2, selector and former into
`build/layout/` with Magic, and `signoff run signoff/div2.toml` (or
`psel.toml`, `former.toml`) checks one of them: DRC, LVS, extraction and its
row on the extracted netlist.

## 3. Layout of the project

The files are placed as follows.

| Path | Contents |
|---|---|
| `xschem/` | one leaf cell a schematic, and the project's xschemrc |
| `layout/` | Magic scripts of the drawn cells (divide-by-2, selector, former) and the drawing procedures they share |
| `spice/atilt_quad.spice` | top level joining the cells, four supply domains, estimated wire loads |
| `rtl/` | the control logic `atilt_ctrl` |
| `benches/` | ngspice decks, one a bench; `benches/loop/` holds the loop bench's decks and its d_cosim top |
| `model/` | the phase-domain model, its block decks, the model and loop benches, and the logic bench's plant |
| `tools/` | netlisting, the lock, loop, divider and quadrature measurements, plots, set-up |
| `tests/` | tests of the measurement code and the model, the logic bench (`tests/logic/`), planted faults (`tests/faults/`), with inputs in `tests/cases/` |
| `signoff/` | the models configuration, the drawn cells' configurations of kind analog with their corners, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes and plots |
