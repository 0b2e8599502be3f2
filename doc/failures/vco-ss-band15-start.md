# Oscillator did not start on band 15 at ss

The oscillator bench at ss (1.71 V, 125 C) showed no oscillation on band 15, with 10 mV of tank swing at the end of the run, while the upper bands ran normally. Band 15 has every bank switch on and the lowest frequency, where the coil's Q at 125 C is about 7. An AC run with the core disabled put the tank's differential parallel resistance at 171 ohm. The 40 um cross-coupled pair gave 12.7 mS at 2.5 mA a side, so the small-signal loop gain gm x Rp / 2 was only 1.09.

The pair was widened to 140 um in 28 fingers and the fixed MIM reduced to hold band 0 at its frequency. With the source trimmed to 6 mA at tt, the pair now gives 26 mS at ss and a loop gain of 2.3 on the same band.
