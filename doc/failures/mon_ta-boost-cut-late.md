# mon_ta: gain near 1

## Seen
In the first tt run of the amplifier, 30 ps at its input came out as about 37 ps after the first stage.

## Cause
The NAND that cuts both boost sources was built from 1 um devices and drove both cut switches, so it fell 95 ps after the later input. Both ramp nodes had crossed the output inverter's threshold by then, so each side was boosted for its whole ramp and the boost added nothing to the difference.

## Fix
The NAND is 2 um, the cut switches 1 um, and the node capacitances are 7 fF (first stage) and 14 fF (second) with their junctions, so the boost ends well before either node crosses. The same run then gave 4.5 to 4.9 over plus and minus 30 ps at the input.
