# mon_vro: the step at four sigma needs large rings

## Seen
The first rebuilt rings (nfet 24 um, pfet 48 um at 0.3 um, 437 ps at tt) gave a period difference with a sigma of 0.79 ps over the 8 fixed seeds at tt, against a 1.22 ps step, so the step was 1.5 sigma and one sample's step was 0.02 ps.

## Cause
The step is the difference of two periods, each the sum of six transitions, so its mismatch falls only with the rings' gate area. Runs of the rings alone over the same seeds gave the spread of the period difference, relative to the period, times the square root of one ring's gate area, as 1.5 to 1.7 % um for every size tried:

| ring (n/p, L) | period, tt | gate area a ring | sigma of the difference | sigma / 1.22 ps |
|---|---|---|---|---|
| 24/48 um, 0.30 um | 437 ps | 86 um2 | 0.79 ps | 0.65 |
| 32/64 um, 0.15 um | 143 ps | 58 um2 | 0.27 ps | (period too short) |
| 48/96 um, 0.20 um | 227 ps | 115 um2 | 0.34 ps | (period too short) |
| 48/96 um, 0.25 um | 320 ps | 144 um2 | 0.45 ps | 0.37 |
| 96/192 um, 0.25 um | 314 ps | 288 um2 | 0.31 ps | 0.26 |

The period has to stay longer than the largest interval (225 ps at mon_vro for 45 ps at the amplifier's input), because the coincidence detector tells lead from lag over one slow period, so at ff it cannot fall much below 255 ps.

## Fix
The rings are 112/224 um at 0.25 um (336 um2 of gate each, 316 ps at tt). mon_vro draws 33 mA at tt while it counts, nearly all of it in the rings, and nothing in reset. Over the fixed seeds the period difference then had a sigma of 0.235 ps at tt (step 1.211 ps mean), 0.273 ps at ss and 0.191 ps at ff, 0.18 to 0.19 of the design step, and was positive in every sample.

A shorter period would need less area for the same sigma (the area goes with the square of the period) and less current (which goes with area over period), but the coincidence detector would then need a lap detector for intervals longer than a period.
