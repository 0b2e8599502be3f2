# loop10: oscillator still settling when the reference moved

## Seen
In the clean-clone CI run of commit 3afd532, the ten-cycle run's oscillator, read per reference cycle from the run's
own waveforms, stood +1543, +896 and +227 ppm off 5.0 GHz in the three cycles before the step at ss and -75 ppm in
the cycle that ends at it (+1640, +620, +127 and -33 ppm at tt). The in-place reading over the last 32 cycles passed,
but the ten cycles began on an oscillator that was still moving, so the ss correction share (0.54) measured the
start as much as the loop. `signoff sim signoff/proquad.toml loop10` on commit 7e4605e read the same from the
first reference edge on: +628, +129 and -35 ppm at tt and +912, +233 and -77 ppm at ss.

## Cause
Three things move the oscillator in place after a start from the operating point:
- The AC-coupled nodes settle with a time constant of about 6 ns once the tank swings: the varactor gates behind
  their 10 kOhm, vcobuf's coupled input and its bias divider, and the bank's off plates. On the oscillator chain at
  a fixed vctrl (band 7, 1.135 V, tt) the tank read +788, -85, -401, -513, -549 and -560 ppm over successive
  reference periods, against -563 ppm settled.
- As the tank starts, the varactors' wells lift vctrl's mean by about 3 mV, which R1 then spreads into C1.
- Placed level with fb, the reference leaves the pfd and pump 4 to 5 fC an edge (vctrl steps of 2.4 and 3.2 mV at
  tt), because the pump gives no net charge only with fb about 21 to 26 ps early. vctrl carries 16 mV of ripple at
  twice the tank's frequency, so these are read as means over whole tank cycles.

## Fix
- Every in-place run starts the tank and its coupled nodes (the list `STATE_NODES` in benches/loop.py) from the
  values that a settled run shows at the tank's zero crossings: first the fit's runs, then pll_top's own last run.
  A coupled node keeps its charge through a cycle, so that value carries its charge into a start with the tank at
  rest. Started from the cycle means instead, the gates fell 8 mV as the tank started, and the chain read 216, 73
  and 26 ppm off over its first three reference periods, against 41, 15 and 7 ppm from the crossings.
- vctrl starts the measured start-up dip away from the filter's inner node, and the reference is placed at the
  measured pump offset from fb, both read from the previous pll_top run.
- The first pll_top run has no dip or offset to start from, so its reading also holds the pump's climb, by more
  than a hundred ppm at tt and ss. The Newton steps take no secant back to it, and pll_top stops only on a run that
  started with the dip and offset of an earlier one. Where five runs do not bring pll_top within 15 ppm, the whole
  IP takes the last step and reads for itself. A whole-IP run that stops in place steps on the mean of its two last
  reference periods, because at ff the oscillator still climbs about 27 ppm a cycle in place (-56, +8 and +35 ppm
  over the first three periods) and a step on the last 32 cycles alone leaves the earlier period outside.
- The whole IP settles three reference cycles and moves the reference only when both of the last two whole
  reference periods read within 19.5 ppm. The bench prints those readings from the run's waveforms as
  `loop10.ppm_before_1` (the later) and `loop10.ppm_before_2`, and fails when they cannot be read.

## Result
| corner | cycles before the step (ppm) | correction share | attempts (pll_top, whole IP) | command |
|---|---|---|---|---|
| tt | +6.3, +7.3, +14.0, then +20.0 in the short cycle | 1.69 (was 1.08) | 5, 1 | `signoff sim signoff/proquad.toml loop10 --corner tt -j 1` |
| ss | +23.8, -7.3, -9.9, then -1.1 | 1.55 (was 0.54) | 5, 2 | the same with `--corner ss` |

`loop10.ppm_before_1` and `loop10.ppm_before_2` are the third and second of these. Both shares now start from an
oscillator within 15 ppm of 5.0 GHz. The linear prediction still leaves out the pump's offset, about -21 ps at tt and
-25 ps at ss, toward which the loop settles.

At ff the oscillator in place still climbs about 27 ppm a reference cycle with the dip and offset taken out, and
pll_top and the whole IP read about 49 ppm apart at the same vctrl. The cause was not read from the waveforms, so
this part is not fixed yet. In `signoff sim signoff/proquad.toml loop10 --corner ff -j 1` the whole IP stopped in
place twice (about 300 CPU s each) before its steps centred the two periods, and its third run moved the reference at
-13.8 and +13.7 ppm over them (-78.5 ppm in the first period, +29.3 ppm in the short one). The bench then failed on
its older test of the last 32 cycles (+25.1 ppm, which reach into the short cycle). The test is now on the two
periods themselves, and ff has not been run again with it. Read offline from that run's waveform with its pump,
filter and gain, the ten cycles gave 32 edges in every period and a correction share of 1.51.
