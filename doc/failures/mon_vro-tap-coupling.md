# mon_vro: counting moved the vernier step

## Seen
In the first tt sample of the fixed-seed run, the rings' periods, timed while they ran with the conversion already over, differed by 1.48 ps, but the counts of that sample's conversions grew by one for every 2.7 to 2.9 ps of interval, and +40 ps and -40 ps at the amplifier's input read 77 and 67 with done instead of saturating. Timed during a conversion, the same sample's step was 0.95 ps. Without mismatch both ways of timing gave 1.22 ps.

## Cause
The count gate was driven from the output of the first tap inverter on the slow ring, and a mirror gate with a dummy load from the fast ring's. While the counter runs, the gate's switching changes the first inverter's output edge, and the inverter's gate-drain charge carries that back to the ring node. The two gates match only without mismatch, so in a sample the two rings are loaded differently while the count runs.

## Fix
Each ring is read through three inverters (2/4, 3/6 and 1/2 um), and the count gate, its pass gate and their mirrors hang on the third, so the first inverter's load no longer changes with the count. The bench times the rings during a +40 ps conversion, so the step it reports is the one that the counter sees.
