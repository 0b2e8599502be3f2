# mon_tap: falling edges late through a pair against vdd/2

## Seen
The first cut of the rebuilt front end drove each nfet_01v8_lvt pair (24/0.25 um) straight from its lane against the mid-supply reference. In a tt run of one preamplifier with its lane driver, the outputs' differential crossed 6 ps after a rising lane edge and 150 ps after a falling one. With 750 uA in the tail the gap was still 36 ps at tt and 50 ps at ff, -40 C.

## Cause
At vdd/2 the reference device needs about 0.7 V of gate drive to carry the tail current, which left the tail 0.05 to 0.15 V at tt and nothing at ss, -40 C. The reference side then carried half the phase side's current, so the two output states were unequal, and on every falling edge the common source had to fall about 0.9 V on the tail current alone. A capacitor from the lane to the common source balanced the two edges at one corner only (-1.7 ps at tt, -13 ps at ss).

## Fix
Each lane reaches its pair through two equal 1 kOhm units to vdd, and the reference devices take the three-quarter tap of a four-unit chain, so the pair crosses exactly where the lane crosses vdd/2 but works at 0.75 vdd. The tail keeps 0.3 V or more at every corner and the common source moves half as far. A preamplifier alone, with ideal bias and reference, now keeps its rising and falling delays within 5 ps of each other over tt, ss, ff and ss at -40 C. The whole path is still far apart (failure note "rising and falling edges 20 to 74 ps apart").

Attempt 2 replaces the divider of a half with a compensated attenuator of a fifth (24 k and 6 k, 40 fF and 60 fF), which puts the gates near 0.9 vdd and keeps the tail at 0.75 V at tt and above 0.6 V at ss, -40 C.
