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
as the model's. Nothing is drawn yet, so none comes from an extracted layout.

The table below gives the main rows at each corner, as the worst figure
over the corner's temperature ends or mismatch samples, from one whole sign-off
run (`make test`) of this design on a clean clone (the datasheet, section 6,
has every row).

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| Oscillator range over bands, -40 and 125 °C | 562 to 1328 MHz | 428 to 1117 MHz | 757 to 1607 MHz | covers 800 to 1000 MHz |
| Least band overlap | 8.7 % | 8.2 % | 8.7 % | 5 % |
| Divider ratio errors, k = 0 to 8 | 0 | 0 | 0 | 0 |
| Divider errors, ring at its fastest | 0 | 0 | 1 (pending) | 0 |
| Crossover (model) | 1.79 to 2.10 MHz | 1.77 to 1.95 MHz | 2.05 to 2.18 MHz | 1.5 to 3 MHz |
| Phase margin (model) | 53.2° | 53.3° | 52.8° | 50° |
| Lock from reset (model) | 9.40 µs | 9.40 µs | 10.04 µs | 15 µs |
| Lock from preset, ratio 18, loop bench | 0.86 µs | 1.32 µs | 0.66 µs | 10 µs |
| Reference spur, loop bench | -50.84 dBc | -50.91 dBc | -52.43 dBc | -35 dBc |
| Model against loop, ratio step | 2.79 % | 2.80 % | 2.14 % | 20 % |
| I/Q spacing after trim, 16 samples | 3.34° (pending) | 4.35° (pending) | 3.15° (pending) | 3° |
| Output duty error, 16 samples | 0.83 % | 0.96 % | 1.37 % | 1.5 % |

At tt the lock bench locks from preset in 1.09 µs at ratio 16 and 1.11 µs at
ratio 20, and the part draws 4.25 mW at 500 MHz at ratio 20 (limit 9 mW, stretch
6 mW). The logic's self-checking bench runs 49 cases with no failure, and its
reset test finds no unknown output. The loop bench makes one whole transistor
run a corner, with the logic in Icarus through d_cosim: preset codes, lock,
then a ratio write from 18 to 19. Jitter and the logic's OpenROAD flow are not
built yet.

The lock transient at tt is drawn from the lock runs of the sign-off run above
by `tools/lockplot.py`,
and the ratio step of the loop bench by `tools/stepplot.py`.

![Lock transient at tt](doc/img/lock_transient.png)

![Ratio step 18 to 19, transistors against the model](doc/img/loop_step.png)

Every row not met and every part not built stands in `signoff/pending`, which
CI prints, so the sign-off verdict is SIGNOFF OPEN.

The time of each bench, one ngspice thread a run, is given below from the
sign-off run above, with the number of runs CI makes, fault reruns included.

| Bench | What a run does | Runs in CI | Time a run | Total |
|---|---|---|---|---|
| quad | ring to spines with the trim search, 16 samples at each corner, and the drift case | 48 + 3 | 69 to 189 s | 77.5 min |
| loop | block measurements, the model, and the whole transistor loop with the logic in d_cosim | 3 | 20 to 22 min | 62.7 min |
| lock | whole transistor loop from preset, 2.4 µs at 20 ps steps, tt, ratios 16 and 20 | 2 | 12.0 to 12.3 min | 24.3 min |
| model | block measurements and the phase-domain model | 3 + 3 (fault) | 218 to 286 s | 24.8 min |
| ring | 16 bands at five vctl points, fed by the bias cell | 6 | 110 to 151 s | 12.8 min |
| divider | every k at 800 and 1000 MHz from dtrim, and the ring at its fastest | 3 + 3 (fault) | 113 to 174 s | 14.2 min |
| drift | ring fed by the bias at both temperature ends | 3 | 214 to 239 s | 11.3 min |
| dtrim, dtrim_speed | every code from the ring; codes at the fastest clock | 6, 6 | 52 to 62 s, 16 to 30 s | 7.7 min |
| bias, div2 | currents after supply ramps and power-downs; high times and the start case | 6, 6 | 11 to 27 s | 3.2 min |
| logic | self-checking bench and reset test | 1 + 1 (fault) | 17 to 25 s | 0.7 min |
| all | | 103 | | about 239 min |

A run's time is its wall time with eight runs side by side, which on this
machine is about its CPU time, read from the run folders of the sign-off run
above (42 minutes of wall time on 8 cores). The total is over the 180
CPU-minutes that CI is budgeted, mostly in the quadrature and loop benches,
and stands in the pending list (ci_cpu_budget). `.ci/run` prints the CPU time
of all it ran, which was 260 minutes (258 user, 2 system) in its last run on a
clean clone, with 46 minutes of wall time. `obuf`, `qsense`, `cp` and `pfd` have benches but no row, so
sign-off does not run them.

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
bench.

## 3. Layout of the project

The files are placed as follows.

| Path | Contents |
|---|---|
| `xschem/` | one leaf cell a schematic, and the project's xschemrc |
| `spice/atilt_quad.spice` | top level joining the cells, four supply domains, estimated wire loads |
| `rtl/` | the control logic `atilt_ctrl` |
| `benches/` | ngspice decks, one a bench; `benches/loop/` holds the loop bench's decks and its d_cosim top |
| `model/` | the phase-domain model, its block decks, the model and loop benches, and the logic bench's plant |
| `tools/` | netlisting, the lock, loop, divider and quadrature measurements, plots, set-up |
| `tests/` | tests of the measurement code and the model, the logic bench (`tests/logic/`), planted faults (`tests/faults/`), with inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes and plots |
