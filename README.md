# proquad

proquad is a 5.0 GHz integer-N charge-pump PLL on SKY130 that feeds four 2.5 GHz phases (I, Q, Ib, Qb) to a
four-lane, 5 Gb/s half-rate receiver. A 156.25 MHz reference sets an LC oscillator to 5.0 GHz, a CML divide-by-two
latch pair makes the four phases, and a second CML /2 with a TSPC /8 closes N = 32. A built-in quadrature-spacing
monitor, with a time amplifier ahead of a vernier ring-oscillator digitizer, reads each quarter interval so that the
calibration can trim every phase's skew and duty.

```
            +-------+   +------+   +----+  vctrl  +-----------+  5 GHz  +--------+  5 GHz  +----------------------+  I Q Ib Qb
 ref ------>|  pfd  |-->|  cp  |-->| lf |-------->| vco, coil |-------->| vcobuf |-------->| quad: CML /2 latch   |----------> lanes
 156.25 MHz | lock  |   |preset|   +----+         | band[3:0] |         +--------+         | pair, 4 converters   |  200 fF each
            |sampler|   |window|                  +-----------+                            | with skew/duty trims |
            +-------+   +------+                                                           +----------------------+
              ^   |        ^  |                    +-------+ 1.25 GHz +------+  ical/icalb     |             | I Q Ib Qb
              |   |        |  |                    | tspc8 |<---------| div2 |<----------------+             v
              +---|--------|--|--------------------+-------+          +------+            +-----------------------------+
             fb   |        |  |                                                           | mon_tap -> mon_dly ->       |
                  v        |  v                                                           | mon_ta -> mon_vro           |
 ref/2      +----------------------------------------------------------------+            | counts, over-range, done    |
 ---------->| logic (not built yet): sequencer, band search, lock detect,    |<---------->|                             |
            | registers, spacing calibration                                 |            +-----------------------------+
            +----------------------------------------------------------------+
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one file each, sized from hand calculation with
the reasons beside the devices. The top levels `spice/pll_top.sp` and `spice/proquad.sp` are included by the decks.

## Results

<!-- results: written by tools/results.py -->
<!-- end of results -->

## Sign-off

The project needs `signoff`, the installed sign-off command, which runs the benches at the corners of the locked
limits and holds each figure to the specification. Only its verdict `SIGNOFF PASS` is signed off. Until every row is
met the verdict is `SIGNOFF OPEN`, with every unmet row and every part not built yet listed in `signoff/pending`,
which `make test` prints.

## Use

| command | what it does |
|---|---|
| `make loop` | the settling run and the ten-cycle transistor run at tt, printing their figures (`CORNER=ss` or `CORNER=ff` for the others) |
| `make test` | what CI runs: the unit tests, then `signoff run signoff/proquad.toml` whole, then the open items |
| `make plots` | the tuning curves and the lock transient at tt, into `doc/plots/` |
| `signoff sim signoff/proquad.toml BENCH --corner tt` | one bench at one corner while designing |

CI (`.ci/run`) installs what it uses and calls `make test`. It needs ngspice, the SKY130 PDK under `$PDK_ROOT`, `signoff`,
Python 3 with numpy and pytest, and GNU make.

## Benches

BENCH_TABLE

## Documents

- `doc/design_review.rst`: the review cases, their fixes and the test or run that covers each.
- `doc/failures/`: one short note for each design failure met, with its cause and fix.
- `doc/plots/`: the tuning curves and the lock transient at tt, made by `doc/plots/make_plots.py`.
