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

RESULTS_TABLE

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
