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
 ref        +----------------------------------------------------------------+            | counts, over-range, done    |
 ---------->| proquad_ctl on ref/2: seq, band_search, fb_count, lock_detect, |<---------->|                             |
 APB3 <---->| spacing_cal, regs (rtl/, SystemVerilog)                        |            +-----------------------------+
            +----------------------------------------------------------------+
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one file each, sized from hand calculation with
the reasons beside the devices. The top levels `spice/pll_top.sp` and `spice/proquad.sp` are included by the decks.
The quad is the one drawn block. `layout/quad.tcl` draws it in Magic on the SKY130 PDK, with the converter cell in
`layout/quad_conv.tcl`: the latch pair's matched devices side by side with shorted dummies, the div2 copy on Q and
Qb, four converters mirrored about the latch pair so that every phase sees the same wiring, and guard rings round the
latch pair and the converters' input stages. `signoff/quad.toml` holds the drawn quad to zero DRC errors, an LVS
match and the row quad_spacing_mid on its extracted netlist. Every bench of `signoff/proquad.toml` that uses the quad
simulates that extraction, with identical parallel fingers folded into one instance by `layout/merge_parallel.py`,
which gives the same figures about ten times faster. The layout is plotted in `doc/plots/layout.png`.

![quad layout](doc/plots/layout.png)

The control logic is synthesisable SystemVerilog in `rtl/`, one module a file, clocked by ctl_clk (the reference
divided by two). Its register map is in `doc/registers.rst`. The real-number loop model is in `model/` and the noise
budget in `budget/`.

## Results

<!-- results: written by tools/results.py -->
Figures from `signoff run signoff/proquad.toml` of 2026-12-21 03:55 UTC, verdict OPEN, on the quad's extracted netlist (parallel fingers folded) and on schematic netlists with estimated wire loads for every other block. Each cell is the worst figure at that corner for the row's limit. A blank cell is a corner that the row does not run or a run that gave no figure. A figure marked * was printed by the bench at that corner, while the row has no value because the run at another corner gave none. A pending row is listed, with its reason, in `signoff/pending`. The cold_start cells are from `signoff sim signoff/proquad.toml model` at tt, ss and ff on commit 5d2311a (2026-12-21 22:20 UTC), with the present band search, since the run above came before its 1024-cycle windows.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| band_coverage_low | <= 4.95 GHz | 4.539 | 4.243 | 4.829 | pass |
| band_coverage_high | >= 5.05 GHz | 5.489 | 5.169 | 5.853 | pass |
| band_overlap | >= 0.25 band | 0.3904 | 0.3295 | 0.4137 | pass |
| bandwidth | 1 to 3 MHz | 2.354 | 2.606 | 2.194 | pass |
| phase_margin | >= 55 deg | 63.22 | 60.43 | 63.78 | pass |
| cold_start | <= 25 us | 22.52 | 21.98 | 21.91 | pass |
| jitter | <= 1.5 ps rms | 0.5559 |  |  | pass |
| jitter_stretch | <= 1.2 ps rms | 0.5559 |  |  | not run (stretch) |
| reference_spur | <= -40 dBc | -85.75 | -82.51 | -86.64 | pass |
| spacing_after_trim | <= 2 ps | 14.08 |  |  | pending |
| duty_after_trim | <= 0.75 % | 6.152 |  |  | pending |
| monitor_accuracy | <= 1.5 ps |  |  | 8.991 * | not run (stretch) |
| power | <= 70 mW | 54.17 |  |  | pass |
| lock_typical_phase | <= 30 ps | 5.388 |  |  | pass |
| lock_typical_frequency | <= 20 ppm | 0.9387 |  |  | pass |
| lock_corners_phase | <= 30 ps | 5.388 | 5.034 | 6.678 | pass |
| lock_corners_frequency | <= 20 ppm | 0.9387 | 4.966 | 0.0559 | pass |
| lock10_typical_count | <= 0 cycles | 0 |  |  | pass |
| lock10_typical_correction | >= 1 | 1 |  |  | pass |
| lock10_corners_count | <= 0 cycles | 0 | 0 | 0 | pass |
| lock10_corners_correction | >= 1 | 1 | 1 | 1 | pass |
| model_agreement | <= 20 % | 17.79 | 18.1 | 10.22 | pass |
| logic_bench | <= 0 | 0 |  |  | pass |
| logic_cases | >= 6 | 16 |  |  | pass |
| logic_reset | <= 0 | 0 |  |  | pass |
| slack_slow | >= 0 ns | 0.2621 |  |  | pass |
| slack_fast | >= 0 ns | 0.1066 |  |  | pass |
| route_violations | <= 0 | 0 |  |  | pass |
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
| monitor_over_range_high | >= 1 | 0 | 0 | 0 | pending |
| monitor_over_range_low | >= 1 | 0 | 0 | 0 | pending |
| band_margin_low | <= 4.85 GHz | 4.539 | 4.243 | 4.829 | pass |
| band_margin_high | >= 5.15 GHz | 5.489 | 5.169 | 5.853 | pass |
| band_overlap_margin | >= 0.3 band | 0.3904 | 0.3295 | 0.4137 | pass |
| warm_drift_margin | >= 50 mV | 180.9 | 78.48 | 162.1 | pass |
| warm_search_margin | >= 50 mV | 5.131 | -81.9 | -32.87 | pending |
| quad_skew_lsb | <= 0.4 ps | 0.1007 | 0.1866 | 0.08197 | pass |
| quad_duty_range_margin | >= 0.333 | 0.3779 | -0.07965 | 0.5542 | pending |
| divider_fb_fast | 15.99 to 16.01 | 16 | 16 | 16 | pass |
| divider_idle_out | <= 0 | 0 | 0 | 0 | pass |
| divider_idle_fb | <= 0 | 0 | 0 | 0 | pass |
| monitor_pairing | <= 0 | 1 | 5 | 0 | pending |
| monitor_duty_chop0 | <= 1 ps | 23.86 | 39.94 | 5.893 | pending |
| monitor_duty_chop1 | <= 1 ps |  |  | 5.285 * | pending |
| monitor_fall_rise | -1 to 1 ps |  |  | 6.338 * | pending |
| monitor_conversion | <= 100 ns |  |  | 25.74 * | pending |
| monitor_latency | <= 1 ns |  |  | 0.5022 * | pending |
| monitor_devices | <= 450 | 590 | 590 | 590 | pending |
| monitor_idle | <= 5 uA | 0.04765 | 0.8013 | 0.01052 | pass |
| monitor_idle_outputs | <= 0 | 0 | 0 | 0 | pass |
| monitor_missed | <= 0 | 2 | 3 | 0 | pending |
<!-- end of results -->

The drawn quad's own configuration (`signoff run signoff/quad.toml`, same CI run) ended SIGNOFF PASS: zero DRC errors
in the kit's KLayout deck and Magic's full rules, an LVS match, area 37,787 um2, and the layout fault
`quad_copy_clock_via` caught by LVS. It simulates signoff's own extraction, about 300 s of ngspice a corner. The proquad configuration ended SIGNOFF OPEN: every row that failed is listed in `signoff/pending`.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| quad_spacing_mid | <= 2 ps | 0.603 | 1.113 | 1.008 | pass |

The closed loop is judged by two runs at each corner, since one transistor run from a phase step to lock would
take hours. The settling run (`loop`) fits the behavioural oscillator to the IP's own oscillator chain at that
corner (vco, coil and vcobuf loaded by the quad, div2 and tspc8, biased by the bias cell), closes the loop through
the transistor pfd, cp, lf and bias, and steps the phase by 0.25 ns from the preset band and vctrl. The loop model
is run from the same state and step, and `loop.model_error_pct` is their largest gap as a share of the step. The
ten-cycle run (`loop10`) settles the IP's own oscillator in place, with vctrl preset and the tank's coupled and bias
nodes started from a settled run by initial condition, until it reads within 20 ppm of 5.0 GHz over each of the two
reference cycles before the move (printed as `loop10.ppm_before_1` and `loop10.ppm_before_2`), then moves the
reference 60 ps ahead of the settled feedback edges and runs ten reference cycles on transistors alone, monitor idle.
It passes only where every reference period holds 32 oscillator edges and the phase error shrinks by at least half
of what the linear loop predicts from the measured pump current, filter and oscillator gain. Every figure is measured from the waveforms.

In the CI run of the results table (2026-12-21 03:12 UTC), the ten-cycle run's phase error went from 60 ps to 34.7, 47.6 and 30.9 ps at tt, ss and ff against a linear prediction of 36.1, 36.1 and 34.4 ps, with 32 oscillator edges in every reference period, after the whole IP read -6.7, -14.0 and +11.0 ppm in place. At ss the shrink was 0.52 of the prediction, close to the bench's bound of one half, because the oscillator in place was still drifting when the ten cycles began. After fb was brought out of the analog top, `signoff sim signoff/proquad.toml loop10 --corner ss` read 0.54. The settling run ended 5.4, 5.0 and 6.7 ps from the reference. That CI run spent about 226 CPU minutes, over the 180 that CI aims at (listed in `signoff/pending`), and took 49 minutes on 8 cores.

The run that those two stand in for, the whole IP on transistors from a phase step at the preset, is `make
whole-ip`, outside CI. It ran once at tt (2026-12-21 01:04 to 03:05 UTC, 7341 CPU s), on the oscillator before its
margin change (commit 8f20e95), at 100 points a cycle with the monitor powered down and band 7 from the band search.
Because the whole 3 us would take about 6.5 CPU hours, it stops at the first check where the last 20 reference
cycles are inside 30 ps. From a 0.25 ns step it was inside 30 ps after 704 ns and read 29.3 ps over its last 20
cycles at 0.833 us, with the oscillator still 112.5 ppm off while the phase closed, so it shows phase lock but not
the 20 ppm frequency bound. Over those 833 ns it tracked the behavioural settling run within 12 ps. It has not been
run on the present oscillator.

![Oscillator bands at tt](doc/plots/tuning_tt.png)
![Settling run at tt](doc/plots/lock_tt.png)

The real-number loop model (`model/pll_model.sv`, Verilator) takes every parameter from block runs at the corner:
the pump's up and dn currents over vctrl, the pfd's reset width and lock sampler, R1, C1, C2 and the vctrl pin, the
oscillator's band table and curve in place, and the dividers' delay. Bandwidth and phase margin come from the
linear loop with those parameters, and the Verilator model's own response to a small phase step must agree with it.
Cold start runs the logic's own RTL in the model. Jitter is an estimate: ngspice has no periodic noise analysis and
its devices are silent in transient, so `budget/` takes the pump, bias, filter, pfd and buffer noise from .noise
at the lock point, the oscillator's impulse sensitivity from charge kicks in one transient, and the reference's
noise as an assumption (-130 dBc/Hz at 10 kHz, falling to a -150 dBc/Hz floor), shapes each by the loop, and
integrates 10 kHz to 40 MHz for each phase.

![Phase noise by source at tt, estimate](doc/plots/phase_noise_tt.png)

## Oscillator margins and warm drift

The bands reach 2 % beyond the specification's 4.95 to 5.05 GHz at every corner, which leaves room for the coil's
spread beyond lcoil_scale, and adjacent bands overlap by 0.3 or more at ss (project rows band_margin_low,
band_margin_high and band_overlap_margin). The schematic carries every MIM's bottom plate on its own node and the
varactors' n-well on vctrl as estimated loads. A band locked cold must keep its lock point inside the vctrl window
as the part warms, so the varactor ladder's lower half is p-well resistor in deep n-well and its upper half
xhigh poly, and the taps rise with temperature. The `warm` bench searches the band at -40 C along the logic's own
path and holds it at 27 and 125 C, with 5.0 GHz placed half a band spacing either side of the cold preset
frequency. Row warm_drift_margin holds that lock point 50 mV inside the window. Row warm_search_margin adds the
band search's count error, which the bench derives from the windows in the RTL. The last trial and its neighbour are
counted back to back over 1024 reference cycles each and chosen on their joint count, so the band kept lies at most
about 2.7 MHz further from 5.0 GHz than half a band spacing.

## Logic flow

The logic goes through the stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) by `flow/run.py`, which
both `make flow` and the bench `flow` run. The flow synthesises `rtl/`, places, builds the clock trees and routes,
with the kit's slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries loaded together for timing repair.
The constraints in `flow/proquad_ctl.sdc` set ref_clk at 156.25 MHz, ctl_clk generated from it by the divider, fb
at up to 182 MHz, and derates of 0.95 early and 1.05 late. The figures come from the routed design, timed in one
OpenROAD session for each corner with that corner's library alone, because a divided clock's latency mixes the
corners when both are loaded. Parasitics are extracted with the kit's max rules for the slow corner and its min
rules for the fast one. slack_slow and slack_fast are the worse of setup and hold at each corner, and
route_violations is the detailed router's final count plus the nets that fail the antenna check. The flow's own
`make lvs` fails as installed, so the logic has no LVS.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges: ss devices
at 1.71 V and -40 C, ff devices at 1.71 V and 125 C, and each extreme of devices against the opposite passives
(`make crossings`, through `crossings/crossings.toml`, which adds those four corners to the project's
configuration). The figures and runs are in `doc/crossings.rst`. The pfd, pump, filter, spur, divider ratio and
band coverage hold at all four. The quad stops dividing with ss devices and low passives at 125 C. With ff devices
at 1.71 V and 125 C the quad, driven by the IP's own oscillator and vcobuf, does not divide at 5.0 GHz, so the IP
gives no phases there. A converter stops at duty code 63 with ss devices at -40 C, div2 runs free with its input
held at the hot fast crossings, and mon_tap gives no stop edge on rise-to-fall readings cold.
None of these is mended yet, and each is listed in `signoff/pending`.

The logic's bench (`tb/`) closes its loops around the loop model, with the monitor modelled as a reading of the
plant's spacing and duty with noise. Its 17 cases are in `tests/cases/logic/`: cold start on the tt, ss and ff band
tables with 5.0 GHz at a band edge and mid-band, 5.0 GHz between two bands closer than one 256-cycle count, vctrl
pinned at a rail, feedback 3 ns early after lock, done never
arriving or arriving late, a skew beyond the trim range (calibration cannot succeed), a large but trimmable duty
error, and reset and loss of reference during calibration.

## Monitor

The monitor was rebuilt a third time to its error budget. Each lane reaches its own lvt preamplifier through a
compensated attenuator of a fifth, against one reference, and a differential crossing switch behind each
preamplifier takes the chop on the start side and pol XOR chop on the stop side, so the start line always carries
the edge that opens the interval. Differential multiplexers, one comparator on each line and one inversion set by
the chop bring both lines to mon_dly as rising edges in both chop states. mon_ta is a dynamic two-stage time
amplifier with a gain of 4.7 to 4.9 set by a ratio of like current sources, its inputs exchanged by the chop, a
6-bit offset trim after the exchange and a zero input for the offset null. mon_vro decides the sign with an arbiter,
sends the earlier edge to the slow ring, and counts slow periods until the fast ring catches up, saturating at 127
with over raised. A reading is (r0 - r1)/2 of the signed counts in the two chop states.

Each part is proven alone over the 8 fixed-seed mismatch samples at tt, ss and ff before it is joined, in the benches
`monitor_front`, `monitor_amplifier` and `monitor_digitizer` (one script, `benches/monitor_parts.py`). The delay and
amplifier meet every row of their own. The digitizer meets its rows at tt and ff, and at ss plus and minus 40 ps do
not saturate in every sample. The front end gives every edge at every corner and keeps the lanes' load the same with
the monitor on and off, but its phase-specific and rise-against-fall rows miss by the preamplifier pair's offset,
which the attenuator refers to the lane five times larger. The joined monitor holds 815 devices against 450 and
costs about 25 CPU minutes a corner to bench. The design, its parts' figures and its review are in
`doc/design_review.rst`, and every unmet row stands in `signoff/pending`. The calibration logic does not drive the
new trim, zero and sign ports yet, so the benches drive them.

The results table above is the second build's run. In the clean-clone CI run of commit 1f7c58c (2026-12-21 11:29
UTC), the third build read over-range with the right sign at plus and minus 40 ps, no missed conversion, 0 of 64
mispaired readings and idle currents of 0.05, 0.85 and 0.01 uA at tt, ss and ff, which the second build missed or
met only in part. Its equal-duty, fall-rise, latency at ss and device-count rows still miss.

## Sign-off

The project needs `signoff`, the installed sign-off command, which runs the benches at the corners of the locked
limits and holds each figure to the specification. Only its verdict `SIGNOFF PASS` is signed off. Until every row is
met the verdict is `SIGNOFF OPEN`, with every unmet row and every part not built yet listed in `signoff/pending`,
which `make test` prints.

The release runs, on a clean clone of commit fc1eea0 (2026-12-21 04:08 to 04:55 UTC), printed:

| command | last line | what failed |
|---|---|---|
| `signoff run signoff/quad.toml --release` | `SIGNOFF PASS quad: 6 passed; not applicable: lef, rebuilt, goals` | nothing; its notes say that density rules run only on cells marked for them, antenna rules are not run, and mismatch was not simulated |
| `signoff run signoff/proquad.toml --release` | `SIGNOFF FAIL proquad (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals` | spec, 46 of 60 rows passed: the 14 rows listed in `signoff/pending`, which a release admits only once out of reach; faults 3 of 3 passed |

The release run of proquad gave the same figures as the CI run, with the fb buffer in place: the ten-cycle run's
correction share was 1.08, 0.54 and 1.12 at tt, ss and ff, and power 54.19 mW.

## Use

| command | what it does |
|---|---|
| `make loop` | the settling run and the ten-cycle transistor run at tt, printing their figures and failing on a missed lock or model-agreement row (`CORNER=ss` or `CORNER=ff` for the others) |
| `make test` | what CI runs: the unit tests, the quad's layout and extraction, then `signoff run signoff/proquad.toml` and `signoff run signoff/quad.toml` whole, then the open items |
| `make layout` | the quad drawn by its Magic script, extracted, and checked by signoff (DRC, LVS, extraction) |
| `make bench BLOCK=quad SEEDS=mc` | the quad mismatch bench over its 8 fixed-seed samples at one corner (`CORNER=tt` by default) |
| `make model` | the block runs, the model fit, the Verilator model and, at tt, the noise budget (`CORNER=ss` or `CORNER=ff`) |
| `make budget` | the noise budget alone at tt, with the plan's loop values |
| `make logic` | the logic bench around the loop model and the Icarus reset test |
| `make logic-synth` | Yosys synthesis of proquad_ctl, failing on any latch |
| `make plots` | the tuning curves and the lock transient at tt, into `doc/plots/` |
| `make datasheet` | `doc/datasheet.md` and its plots from the last whole run of both configurations (`RUN=path/build/signoff` for another run) |
| `make flow` | the logic through the stock OpenROAD flow, routed and timed at the slow and fast corners, into `build/flow` |
| `make whole-ip` | the whole IP on transistors at tt from a 0.25 ns phase step at the preset, outside CI (about two CPU hours) |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges, outside CI |
| `signoff sim signoff/proquad.toml BENCH --corner tt` | one bench at one corner while designing |

From a clean clone (2026-12-21, commit 5cb5aae, empty HOME), `make loop CORNER=ss`, `make model`, `make budget` and
`make layout` ran and passed, `make bench BLOCK=quad SEEDS=mc` ran its 8 samples and exited 1 because
spacing_after_trim and duty_after_trim are missed (listed in `signoff/pending`), and `make datasheet` on commit
fc1eea0 rewrote `doc/datasheet.md` and the plots byte for byte. `make loop` (tt) on commit 6d6fd7e passed both benches
(settling 5.39 ps, ten-cycle correction share 1.08), and `make flow` gave
the CI run's slack and violations (837 CPU s). `make test` is the CI run.

CI (`.ci/run`) installs what it uses and calls `make test` through `tools/cpu_report.py`, which prints each bench's CPU, the total and the machine's core count. It needs ngspice, the SKY130 PDK under `$PDK_ROOT`, `signoff`,
Magic, Verilator, Icarus Verilog and a C++ compiler, OpenROAD-flow-scripts under `$FLOW_HOME` (with openroad and
Yosys), Python 3 with numpy and pytest, and GNU make. The layout plot
needs `$PYTHON_EXE` with its klayout module. The plot scripts also
need matplotlib, which CI does not install.

## Benches

Each bench runs at every corner that a row asks of it: tt (1.80 V, 27 C), ss (1.71 V, 125 C, passives high) and ff
(1.89 V, -40 C, passives low). CPU times are per corner. CI means the clean-clone CI run of 2026-12-21 03:12 UTC, on 8 cores that were also running one other bench, and CI2 the clean-clone CI run of commit 1f7c58c started at 11:29 UTC on 8 cores, whose figures were read from the benches it had finished when this was written. signoff runs the quad bench's mismatch samples at tt, ss and ff.

| bench | what it runs | CPU tt / ss / ff | run |
|---|---|---|---|
| vco | the IP's oscillator chain (vco, coil, vcobuf loaded by the drawn quad, div2 and tspc8, bias cell), 16 bands in bit-0 pairs, each vctrl level its own run with 8 ns of start-up at 50 points a cycle | 276 s / 242 s / 323 s | CI |
| pfd | pfd loaded by the pump itself: in lock, feedback 1.5 ns and 3 ns late and early, shortest reset pulse | 4 s / 4 s / 7 s | CI (ngspice analysis time) |
| cp | bias, cp and lf with the oscillator's vctrl pin: pump currents over the window, Icp x R1, preset, window flags | 14 s / 17 s / 16 s | CI (ngspice analysis time) |
| pfdcp | pfd, cp, lf and bias at lock with the vctrl pin: zero-charge phase offset and reference spur at three lock points, one settling and two measured cycles each | 86 s / 113 s / 95 s | CI |
| divider | div2 into tspc8: ratio at 2.5 GHz, fb at 3.0 GHz, no edges with the input held | 46 s / 35 s / 60 s | CI (ngspice analysis time) |
| quadconv | the drawn quad with div2 and tspc8 at the lane loads: intervals, duty, I-Q skew, codes 0, 32 and 63 of each trim, the duty margin | 46 s / 41 s / 64 s | CI (ngspice analysis time) |
| monitor | the third monitor driven by the four phases through converter-like drivers: the offset null and delay centring done by the bench, gain over a span of codes, LSB, four rise-to-rise and four rise-to-fall readings in both chop states, plus and minus 40 ps in one chop state each, equal duty, idle current, at 50 points a ring cycle | 1607 s / 1801 s / 2001 s | CI2 |
| pairing | mon_tap and its retiming flip-flops alone on running clocks, re-armed at 8 instants over 400 ps for each of 8 selections with chop alternating, at two time steps | 239 s / 234 s / 272 s | CI2 |
| power | the whole IP at tt with the monitor idle, supply averaged over one reference period from 4 ns | 115 s | CI (ngspice analysis time) |
| model | pump, pfd, filter, band table (8 ns hold), curve at 50 points a cycle and divider runs, the Verilator model, cold start with the RTL, and at tt the noise budget | 308 s / 193 s / 264 s | CI |
| loop | the band search along the logic's own path and the oscillator fit on the IP's chain (8 ns holds at 50 points a cycle), then the settling run (transistor pfd, cp, lf and bias with the fitted behavioural oscillator, 0.25 ns step, 3 us at 200 points a reference cycle) and the model comparison | 493 s / 508 s / 615 s | CI |
| loop10 | the same search, a two-level fit on the band step's gain, pll_top readings in place, the whole IP in place from pll_top's settled coupling nodes until both reference cycles before the step read within 19.5 ppm, then ten reference cycles | 1483 s / 1394 s / 2243 s | CI2 |
| logic | the Verilator logic bench (17 cases) and the Icarus reset test | 142 s | CI |
| behavioural | the behavioural loop: ideal pfd and pump, the kit's filter, behavioural oscillator and dividers | 1 s / 1 s / 2 s | CI (ngspice analysis time) |
| quad | for each of 8 fixed-seed mismatch samples at tt, ss and ff: the drawn quad with mon_tap (settling, eight tap selections in both chop states, code windows 0, 16, 48 and 63 of each trim), the sample's own mon_dly and mon_ta runs with the offset null, a mon_vro run, spacing_cal in Verilator on the composed readings, then the quad at the reached codes | 182 to 211 s a sample | CI2 |
| warm | the oscillator chain searched along the logic's path at -40 C, then that band held at 27 and 125 C, a three-level curve at each temperature | 152 s / 140 s / 179 s | CI |
| monitor_front | mon_tap alone through four converter-like drivers into 200 fF, the 16 combinations of selection, pol and chop in one transient, then the lanes with en low, per mismatch sample | 30 to 48 s a sample | CI2 |
| monitor_amplifier | mon_dly and mon_ta in one ngspice session a sample: delay codes, the offset null on the output sign with zero = 1, the trim step, gain over plus and minus 25 ps and bypass | 10 to 14 s a sample | CI2 |
| monitor_digitizer | mon_vro alone: idle current, both ring periods, and conversions of +1.2, +6, -2.5, -10 and plus and minus 40 ps at the amplifier's input, per mismatch sample | 96 to 144 s a sample | CI2 |
| flow | the logic through the stock OpenROAD flow, routed, then one timing session for each corner | 824 s, no corner | CI |

The three faults (`cp_rcp_half_length`, `lf_r1_short`, `logic_band_farther`) were caught in the same run, in 443 s on
8 cores (about 17 CPU minutes, most of it `lf_r1_short`, which reruns the model bench at every corner).

The behavioural loop was closed first (`benches/behavioural/loop_behavioural.sp`), then the transistor pfd was
swapped in with an ideal pump (`benches/behavioural/loop_pfd.sp`: 19.1 ps phase error after 1.5 us at tt, from
`signoff sim signoff/proquad.toml behavioural_pfd --corner tt`), then the transistor pump and bias, which is the
settling run of `loop`. The behavioural oscillator (`benches/behavioural/osc_div.sp`) is fitted at each corner to
the IP's own oscillator chain. The dividers are modelled by their ratio alone there, and their measured delay goes
to the loop model.


## Documents

- `doc/design_review.rst`: the review cases, their fixes and the test or run that covers each.
- `doc/failures/`: one short note for each design failure met, with its cause and fix.
- `doc/registers.rst`: the control logic's register map.
- `doc/datasheet.md`: the datasheet, written by `make datasheet` (`tools/datasheet.py`) from a whole run.
- `doc/crossings.rst`: every block's shortest bench at the crossings, with the run of each figure.
- `model/params.md`: the loop model's parameters and where each is measured.
- `doc/plots/`: the tuning curves and the lock transient at tt, made by `doc/plots/make_plots.py`, the phase
  noise by source at tt, made by `doc/plots/phase_noise.py`, and the quad's layout, made by `doc/plots/layout.py`.
