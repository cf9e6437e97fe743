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

The whole loop is built as first-cut transistor circuits, one xschem cell a
block, and it locks at the typical corner at both ends of its ratio range. The
table gives each figure with the run that made it. Every figure here comes from
the schematic (transistor netlists with junction areas and estimated wire
loads). None comes from an extracted layout, since nothing is drawn yet, or
from the phase-domain model, which is not built yet.

| Figure | N = 16 | N = 20 | Limit | Run |
|---|---|---|---|---|
| Lock from preset, every fb edge within ±100 ps to the end | 0.83 µs | 0.67 µs | 10 µs | `make lock`, lock bench, tt |
| Held in lock at the end of the 3 µs run | 2.17 µs | 2.33 µs | 1 µs or more | same |
| First phase error after release | -3.71 ns | -3.97 ns | 2 ns or more | same |
| Static phase error at the end | 24 ps | 34 ps | | same |
| vctl in lock | 0.882 V | 0.824 V | 0.45 to 1.25 V | same |
| Power, four supply domains, last 1 µs | 2.73 mW | 3.25 mW | 9 mW at N = 20 (6 mW stretch) | same |

The lock transient below is drawn from the same runs by `tools/lockplot.py`.

![Lock transient at tt](doc/img/lock_transient.png)

The block figures (detector reset pulse, pump current, band table, trim step,
divider counts, buffer edges, sensor gain) are in the atilt-quad datasheet
(section 6), each with its bench. Every other row of the specification is
not built or not met yet and stands in `signoff/pending`, which CI prints, so
the sign-off verdict is SIGNOFF OPEN.

The CPU time of each bench at tt, one ngspice thread a run, is given below.

| Bench | CPU time a run | Plan's budget |
|---|---|---|
| lock, 3 µs at 20 ps steps, whole transistor loop | 24 min | 15 min |
| ring, 16 bands at five vctl points | 124 s | 3 min |
| divider, one k at one frequency | 50 to 71 s | |
| dtrim, all 64 codes | 33 s | |
| bias | 16 s | |
| cp | 66 s | |
| pfd | 71 s | |
| obuf | 11 s | |
| qsense, six cases | 81 s | |

The lock run exceeds the plan's 15 CPU-minutes: the loop has 369
transistors and ngspice takes about 4 Newton iterations a step, each about 2 ms
with the KLU solver. CI runs the two lock runs side by side, and its wall time
was 25 minutes on 8 cores.

## 2. Set-up and use

The project needs these tools, which the machine image provides: `signoff`
(the project's sign-off command), ngspice 45, xschem, Magic, Netgen, KLayout and
the sky130A kit under `PDK_ROOT`. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. While items stand in `signoff/pending` the verdict is
SIGNOFF OPEN.

Two commands do everything on a fresh machine. The first runs the main job, the
typical lock runs at N = 16 and N = 20, and redraws the lock-transient plot. The
second passes the tests, which run the measurement tests and then `signoff run`
whole on each configuration in `signoff/`.

    tools/setup.sh && make lock
    tools/setup.sh && make test

`.ci/run` calls `tools/setup.sh` and then `make test`.

## 3. Layout of the project

The files are placed as follows.

| Path | Contents |
|---|---|
| `xschem/` | one leaf cell a schematic, and the project's xschemrc |
| `spice/atilt_quad.spice` | top level joining the cells, four supply domains, estimated wire loads |
| `benches/` | ngspice decks, one a bench; `benches/helpers/` holds the behavioural loop used only while designing |
| `tools/` | netlisting, the lock measurement and plot, set-up, a one-deck simulation runner |
| `tests/` | tests of the measurement code, with inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes and plots |
