# mon_vro: rings ran during reset

## Seen
In the first tt run of the rebuilt digitizer, the slow ring's first period after the input edges was 80 ps longer than the fast ring's, and a 60 ps interval ended at count 0.

## Cause
The input gates were NOR2 gates of the edge and rst, which hold their outputs low during reset. Low edge nodes read as two edges that had already arrived, so both rings ran while rst was high and stopped mid-cycle when it fell.

## Fix
The input gates are NAND2 gates of the edge and rstb, so rst holds both edge nodes high, the arbiter open and the rings stopped. The rings then started from the same state, and the idle operating point drew 17 nA at tt.
