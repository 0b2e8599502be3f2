# mon_tap: attenuated input multiplies the pair's offset

## Seen
Attempt 2 of the rebuilt front end drives each pair through a compensated divider of a fifth. Over the eight fixed-seed samples at tt the phase-specific delay is 0.76 to 3.02 ps (sigma 0.85 ps) against 0.5 ps, and the per-phase rise-against-fall spread 1.2 to 6.0 ps against 1 ps, while the same bench without mismatch reads 0.13 and 0.18 ps. At ss the two read up to 7.0 and 13 ps. The first attempt, with a divider of a half, read 0.47 to 1.57 ps (sigma 0.39 ps).

## Cause
The gate moves a fifth as far as the lane, so an offset at the gate counts five times at the lane. The lane crosses vdd/2 at about 18 mV/ps at tt. The nfet_01v8_lvt pair of 32/0.5 um has 1.4 to 1.9 mV of sigma (A_VT 5.5 to 7.5 mV um), which is 7 to 9.4 mV at the lane and 0.39 to 0.52 ps of phase-specific delay per phase. K1 needs about 0.15 ps, which at this ratio takes pairs of about 190 um2 a device and their 1 pF of gate.

## Fix
A third attempt, run in a copy and not adopted, exchanged each pair's gates with the chop (note "input chop leaves 6 ps between rise and fall"), which removes the pair's offset from the chop mean: 5 mV in series with one gate leaves 0.1 ps. The rows improved less than the pair's share predicts. The phase-specific sigma went from 0.85 to 0.56 ps at tt, from 1.84 to 1.68 ps at ss and from 0.53 to 0.35 ps at ff, so a larger offset ahead of the exchange remains (note "offset ahead of the input chop").
