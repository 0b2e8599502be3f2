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

## Seen again at ss
In the clean-clone CI run of 2026-12-20 at 22:50 UTC, loop10 at ss read 172, -2475, +2469, 102, 97, 33 and -2483 ppm
and stopped after ten attempts. The first feedback edge came 796 ps before the placed reference in the runs that read
about 2,500 ppm off: the dividers had started one div2 output cycle away, so the pump ran hard for the whole reading.

## Fix
A run whose first feedback edge lies more than 100 ps from the placed reference is run again at the same vctrl with
the reference on that edge, and takes no Newton step. `signoff sim signoff/proquad.toml loop10 --corner ss` then read
172, -2475 (misplaced), +20.3 and -3.1 ppm, and the ten cycles passed: 32 edges in every period, 60 ps to 38.3 ps
against a prediction of 39.6 ps.

## Since the start changed
The in-place runs now start from a settled state with vctrl's start-up dip and the pump's offset taken out (failure
note "loop10: oscillator still settling when the reference moved"). A step takes the fit's gain, or a steeper secant
between runs that both started with the dip and offset, and pll_top has five runs before the whole IP takes over.
