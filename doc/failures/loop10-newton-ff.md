# loop10: in-place Newton steps diverged at ff

## Seen
In the clean-clone CI run of 2026-12-20 at 21:59 UTC, loop10 stopped at ff because pll_top did not read within
12 ppm of 5.0 GHz in six attempts. Its readings ran -1974, +5709, -4845, +2956, -3257 and +3388 ppm.

## Cause
Each step moved vctrl on 0.8 of the gain of a two-level oscillator fit. At ff with the drawn quad that gain was
about a third of the slope that the in-place readings showed, so every step overshot by about three times.

## Fix
From the second step on, a step takes the slope between the last two readings where it is steeper than 0.8 of the
fit's gain, and pll_top gets eight attempts. The secant alone had been dropped because, far from 5.0 GHz, the
loop's own pull makes it too shallow, and the fit's share still bounds the step there.
