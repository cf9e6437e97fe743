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
over the corner's temperature ends or mismatch samples, from the sign-off run
of `make test` on this work (the datasheet, section 6, has every row).

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| Oscillator range over bands, -40 and 125 °C | 564 to 1337 MHz | 429 to 1126 MHz | 759 to 1617 MHz | covers 800 to 1000 MHz |
| Least band overlap | 8.8 % | 8.1 % | 8.9 % | 5 % |
| Divider ratio errors, k = 0 to 8 | 0 | 0 | 0 | 0 |
| Divider errors, ring at its fastest | 0 | 4 (pending) | 0 | 0 |
| Crossover (model) | 1.84 to 2.10 MHz | 1.79 to 1.98 MHz | 2.07 to 2.20 MHz | 1.5 to 3 MHz |
| Phase margin (model) | 53.2° | 53.1° | 52.6° | 50° |
| Lock from reset (model) | 8.12 µs | 8.12 µs | 8.76 µs | 15 µs |
| Lock from preset, ratio 18, loop bench | 0.84 µs | 0.56 µs | 0.84 µs | 10 µs |
| Reference spur, loop bench | -47.5 dBc | -47.0 dBc | -51.9 dBc | -35 dBc |
| Model against loop, ratio step | 3.6 % | 4.0 % | 3.0 % | 20 % |
| I/Q spacing after trim, 16 samples | 3.82° (pending) | 14.14° (pending) | 3.91° (pending) | 3° |
| Output duty error, 16 samples | 1.62 % (pending) | 1.73 % (pending) | 1.73 % (pending) | 1.5 % |

At tt the lock bench locks from preset in 0.73 µs at ratio 16 and 0.79 µs at
ratio 20, and the part draws 3.72 mW at 500 MHz (limit 9 mW, stretch 6 mW).
The logic's self-checking bench runs 49 cases with no failure, and its reset
test finds no unknown output. The quadrature figures depend on the mismatch
draw (the datasheet, section 6, gives an earlier draw). The loop rows come from the specification's
two-run form, and a review of the changes holds that a whole transistor run
would fit (R38 and R39 of the design review, both open). Jitter and the logic's
OpenROAD flow are not built yet.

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
| quad | ring to spines with the trim search, 16 samples at each corner, and the drift case | 48 + 3 | 102 s | 87 min |
| lock | whole transistor loop from preset, 2.4 µs at 20 ps steps, tt, ratios 16 and 20 | 2 | 12.7 min | 25 min |
| loop | block measurements, settling run with the logic in d_cosim, 30 reference cycles on transistors | 3 | 7.9 min | 24 min |
| ring | 16 bands at five vctl points, fed by the bias cell | 6 | 108 s | 11 min |
| divider | every k at 800 and 1000 MHz from dtrim, and the ring at its fastest | 3 + 3 (fault) | 175 to 286 s | 23 min |
| model | block measurements and the phase-domain model | 3 + 3 (fault) | 186 to 322 s | 25 min |
| drift | ring fed by the bias at both temperature ends | 3 | 162 s | 8 min |
| dtrim | every code from the ring, at the fastest clock | 9 | 48 s | 7 min |
| bias, div2 | currents after supply ramps and power-downs; I and Q high times | 6, 3 | 14 s, 8 s | 1.8 min |
| logic | self-checking bench and reset test | 1 + 1 (fault) | 23 s | 0.8 min |
| all | | 97 | | about 213 min |

The times are wall times a run with eight runs side by side, which on this
machine is about the CPU time, and were read from the run folders of the
sign-off run above (31 minutes of wall time on 8 cores). The fault reruns of
the divider and model benches took longer a run than their first runs. A run
one commit earlier, with the same benches, took 266 minutes in all, 127 of
them in the quadrature bench, so the figures vary by a third with the load. The total is over the 180 CPU-minutes that CI is
budgeted, mostly in the quadrature bench, and stands in the pending list
(ci_cpu_budget). `.ci/run` now prints the CPU time of all it ran.
`obuf`, `qsense`, `cp` and `pfd` have benches but no row, so sign-off does not
run them.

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
