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
Figures from `signoff run signoff/proquad.toml` of 2026-12-20 11:51 UTC, verdict OPEN, on schematic netlists with estimated wire loads (no block is drawn yet). A blank cell is a corner that the row does not run or a run that gave no figure. A pending row is listed, with its reason, in `signoff/pending`.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| band_coverage_low | <= 4.95 GHz | 4.616 | 4.328 | 4.906 | pass |
| band_coverage_high | >= 5.05 GHz | 5.404 | 5.098 | 5.745 | pass |
| band_overlap | >= 0.25 band | 0.3855 | 0.3128 | 0.4217 | pass |
| bandwidth | 1 to 3 MHz |  |  |  | pending |
| phase_margin | >= 55 deg |  |  |  | pending |
| cold_start | <= 25 us |  |  |  | pending |
| jitter | <= 1.5 ps rms |  |  |  | pending |
| jitter_stretch | <= 1.2 ps rms |  |  |  | not run (stretch) |
| reference_spur | <= -40 dBc |  |  |  | pending |
| spacing_after_trim | <= 2 ps |  |  |  | pending |
| duty_after_trim | <= 0.75 % |  |  |  | pending |
| monitor_accuracy | <= 1.5 ps |  |  |  | not run (stretch) |
| power | <= 70 mW | 45.87 |  |  | pass |
| lock_typical_phase | <= 30 ps | 13.72 |  |  | pass |
| lock_typical_frequency | <= 20 ppm | 0.2942 |  |  | pass |
| lock_corners_phase | <= 30 ps | 13.72 | 18.61 | 15.27 | pass |
| lock_corners_frequency | <= 20 ppm | 0.2942 | 3.164 | 0.03077 | pass |
| lock10_typical_count | <= 0 cycles | 0 |  |  | pass |
| lock10_typical_correction | >= 1 | 1 |  |  | pass |
| lock10_corners_count | <= 0 cycles | 0 | 0 | 0 | pass |
| lock10_corners_correction | >= 1 | 1 | 1 | 1 | pass |
| model_agreement | <= 20 % |  |  |  | pending |
| logic_bench | <= 0 |  |  |  | pending |
| logic_cases | >= 6 |  |  |  | pending |
| logic_reset | <= 0 |  |  |  | pending |
| slack_slow | >= 0 ns |  |  |  | pending |
| slack_fast | >= 0 ns |  |  |  | pending |
| route_violations | <= 0 |  |  |  | pending |
| pump_icp_r1 | 2.7 to 3.3 V | 2.977 | 2.85 | 3.124 | pass |
| window_low_below | >= 1 | 1 | 1 | 1 | pass |
| window_low_inside | <= 0 | 0 | 0 | 0 | pass |
| window_high_above | >= 1 | 1 | 1 | 1 | pass |
| window_high_inside | <= 0 | 0 | 0 | 0 | pass |
| slip_flag_in_lock | <= 0 | 0 | 0 | 0 | pass |
| slip_flag_late | >= 1 | 1 | 1 | 1 | pass |
| slip_flag_early | >= 1 | 1 | 1 | 1 | pass |
| slip_flag_early_3ns | >= 1 | 1 | 1 | 1 | pass |
| slip_flag_late_3ns | >= 1 | 1 | 1 | 1 | pass |
| behavioural_lock | <= 30 ps | 1.447 | 6.745 | 3.654 | pass |
| divider_ratio | 15.99 to 16.01 | 16 | 16 | 16 | pass |
| monitor_over_range_high | >= 1 |  |  |  | pending |
| monitor_over_range_low | >= 1 |  |  |  | pending |
<!-- end of results -->

The closed loop is judged by two runs at each corner, since one transistor run from a phase step to lock would
take hours. The settling run (`loop`) fits the behavioural oscillator and dividers to the transistor oscillator and
dividers of that corner, closes the loop through the transistor pfd, cp, lf and bias, and steps the phase by
0.25 ns from the preset band and vctrl. The ten-cycle run (`loop10`) runs the whole IP on transistors, monitor idle,
for ten reference cycles, starting at the lock vctrl read in place with feedback 60 ps late. Every figure is measured
from the waveforms. The plots below come from the same tt runs as the table (`make plots`). In that run the ten-cycle run's phase
error went from 60 ps to 37 ps at tt, 62 ps at ss and 23 ps at ff, with 32 oscillator cycles in every reference cycle.
The whole CI run took 29 minutes on 8 cores.

![Oscillator bands at tt](doc/plots/tuning_tt.png)
![Settling run at tt](doc/plots/lock_tt.png)

The monitor is a first cut that does not read correctly yet: its rise-to-fall path is about 56 ps slower than the
rise-to-rise path at tt, its over-range is right at -40 ps only at ff, and at ss the bench stops with no figure. Its rows stand in `signoff/pending` with
their figures.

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

Each bench runs at every corner that a row asks of it: tt (1.80 V, 27 C), ss (1.71 V, 125 C, passives high) and ff
(1.89 V, -40 C, passives low). CPU times are per corner, from the run named in the last column.

| bench | what it runs | CPU tt / ss / ff | run |
|---|---|---|---|
| vco | vco, coil and vcobuf, 16 bands with vctrl stepped through the window, 100 points a cycle | 314 s / 279 s / 294 s | CI run of 2026-12-20 11:51 UTC (clean clone, `make test`) |
| pfd | pfd with the pump's switch loads: in lock, and feedback 1.5 ns and 3 ns late and early | 60 s / 49 s / 51 s | `signoff sim ... pfd` while designing |
| cp | bias, cp and lf: pump currents over the window, Icp x R1, preset, window flags | 11 s / 10 s / 12 s | `signoff sim ... cp` while designing |
| divider | div2 into tspc8 from a 2.5 GHz CML clock: ratio, delay, currents | 59 s / 41 s / 65 s | `signoff sim ... divider` while designing |
| quadconv | quad at the lane loads with every trim at code 32: intervals, duty, trim steps | 67 s / 52 s / 65 s | `signoff sim ... quadconv` while designing |
| monitor | the transistor monitor driven by edges: gain, LSB, readings in both chop states, over-range | 858 s / stops with no figure / 605 s | CI run of 2026-12-20 11:51 UTC (clean clone, `make test`) |
| power | the whole IP at tt with the monitor idle, 20 ns | 234 s (analysis) | CI run of 2026-12-20 11:51 UTC (clean clone, `make test`) |
| loop | band search and fit on the transistor oscillator and dividers, then the settling run: transistor pfd, cp, lf and bias with the fitted behavioural oscillator and dividers, 0.25 ns step, 3 us | 1226 s / 1254 s / 1299 s | CI run of 2026-12-20 11:51 UTC (clean clone, `make test`) |
| loop10 | the same fit, then the whole IP on transistors, started near lock with feedback 60 ps late, ten reference cycles | 1252 s / 1230 s / 1395 s | CI run of 2026-12-20 11:51 UTC (clean clone, `make test`) |
| behavioural | the behavioural loop: ideal pfd and pump, the kit's filter, behavioural oscillator and dividers | 3 s at tt | `signoff sim ... behavioural` |

The behavioural loop was closed first (`benches/behavioural/loop_behavioural.sp`), then the transistor pfd was
swapped in with an ideal pump (`benches/behavioural/loop_pfd.sp`: 19.1 ps phase error after 1.5 us at tt, from
`signoff sim signoff/proquad.toml behavioural_pfd --corner tt`), then the transistor pump and bias, which is the
settling run of `loop`. The behavioural oscillator and dividers (`benches/behavioural/osc_div.sp`) stay as the
models that `loop` fits at each corner.


## Documents

- `doc/design_review.rst`: the review cases, their fixes and the test or run that covers each.
- `doc/failures/`: one short note for each design failure met, with its cause and fix.
- `doc/plots/`: the tuning curves and the lock transient at tt, made by `doc/plots/make_plots.py`.
