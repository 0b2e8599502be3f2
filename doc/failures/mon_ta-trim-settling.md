# mon_ta: trim step doubled with the code set just before arm rose

## Seen
On the first mismatch sample, with the parts bench run as one ngspice process, the trim code and the delay code set at each slot's start and arm rising 0.1 ns later, the trim step at the input grew from 0.46 to 1.32 ps at tt and from 0.79 to 2.60 ps at ss, and the residue after the null from 0.17 to 1.15 ps at tt. The trim's reach fell from 17 to 14 ps below code 32.

## Cause
A trim unit is a pfet switch in series with an nfet capacitor. A capacitor switched in while arm is low is precharged with ramp3 through its 0.42 um switch, and 0.1 ns is too short for it, so each conversion saw part of its own code and part of the previous one. The earlier bench set the codes 0.18 ns before arm rose.

## Fix
The bench sets each slot's codes just after arm falls in the slot before, so the new capacitors precharge with the ramps for the whole arm-low time (0.5 ns or more). The step is then 0.55 ps at tt and 0.85 ps at ss on that sample, and the reach 16 to 17 ps at tt. The logic must change the trim code while arm is low and at least 0.5 ns before arm rises.
