# mon_ta: output offset under mismatch

The quad bench measures each mismatch sample's own amplifier. Its output time difference at zero input spanned -72 to +92 ps at tt, which is more than the vernier's input window takes, so most readings of those samples ended over range and the calibration's trims ran to their limits.

mon_ta run alone with the kit's mismatch at seeds 1 to 8, measured as the quad bench measures it, gave the following spread of the output offset (both chop states).

| corner | offset at the output (ps) | sigma (ps) | gain |
|---|---|---|---|
| tt | -60.5 to 58.7 | 37.1 | 4.4 to 4.9 |
| ss | -94.1 to 115.1 | 63.4 | 5.5 to 7.1 |
| ff | -37.9 to 33.1 | 22.1 | 3.8 to 4.2 |

The offset follows the current mismatch of the discharge sources (2/0.3 um and 2.5/0.3 um) times the discharge time, which estimates about 7 ps at the input against the 7.9 ps measured. The resizes below were each run at tt on the same seeds, and none kept the gain near 5 and the latency under 1 ns together.

| change to the small and boost sources | result |
|---|---|
| 4 times the area at 0.6 um, or 11 times at 1 um | the kit's parameter check failed under mismatch (Dsub, Vsat) |
| 5.3 times the area at 0.5 um, or 3.7 times at 0.4 um, W/L raised to keep the current | the kit's parameter check failed under mismatch (Dsub, Pclm) in the bin from 5 to 7 um wide |
| 2.7 times the area at 0.5 um at the same W/L, or 2.5 times at 0.4 um | current lower, gain 7.5 to 8.4, latency 0.73 to 0.88 ns, offset referred to the input unchanged |
| 16 times the area at 1.2 um, same W/L | gain 2.5, offset referred to the input under 6 ps over five seeds |
| 4 times the width at 0.3 um | gain 2.2, and 1.8 with the node capacitors doubled |
| as above with the start and cut switches 4 um wide | gain 1.15 |
| 10.7 times the area at 0.5 um, W/L doubled | gain 1.6 |

The gain of this stage moves with the source current far more than the ratio of the two sources suggests, so larger sources alone do not hold it. The next attempt should keep the current and the discharge time fixed while the area grows, with lengths outside the kit's failing bins.

## Fix
The rebuilt amplifier runs its matched sources at full gate drive (their gates are the stage inputs), where 1 um2 of 0.5/0.5 um units matches to about 0.9 % against several % at the old bias, and it nulls what is left with a 6-bit trim after the chop exchange. Over the same 8 seeds the offset at the input before the null has a sigma of 1.7, 2.7 and 1.2 ps at tt, ss and ff (about 8, 13 and 6 ps at the output), the trim reaches 11 to 25 ps either side against 3.5 sigma of 4 to 9.5 ps, and the residue after the null is 0.9 ps or less.
