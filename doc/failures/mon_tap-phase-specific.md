# mon_tap: phase-specific delay above 0.5 ps

## Seen
Over the eight fixed-seed samples at tt, the worst phase's delay through preamplifier, crossing switch and multiplexer differs from the mean of the four by 0.47 to 1.57 ps (sigma 0.39 ps), against 0.5 ps in every sample; at ff by 0.38 to 0.86 ps and at ss by up to 7 ps. The same bench without mismatch reads 0.18 ps at tt.

## Cause
Pelgrom arithmetic gives about 0.33 ps sigma per phase: the pair's 3.1 mV doubled by the input divider (0.19 ps), the 630 Ohm loads (0.2 ps), the divider's 25 ps time constant (0.12 ps) and the switches. The simulated spread is about twice that, and the 0.18 ps without mismatch is the bench's own floor from the settling of each selection. Meeting 0.5 ps in every sample needs about 0.15 ps sigma per phase.

## Fix
Not fixed yet. Attempt 2 made it worse: its attenuator of a fifth multiplies the pair's offset by five, and the row reads 0.76 to 3.02 ps at tt (sigma 0.85 ps), 1.38 to 6.99 ps at ss, 0.63 to 1.98 ps at ff and 1.18 to 4.70 ps at ss, -40 C (note "attenuated input multiplies the pair's offset"). The bench's own floor without mismatch is 0.13 ps at tt and 0.26 ps at ss.
