# mon_ta: 76 ps offset at the output

## Seen
In tt runs of the monitor, zero time difference at the amplifier's input gave about 76 ps at its output.

## Cause
The second stage's 0.5/1 um output inverters drove unequal loads: the start output fed two inverters of the lead, the stop output the slow ring's NAND gate and the order latch.

## Fix
The second stage's output inverters are 2/4 um, and mon_vro takes both inputs through two like inverters before the lead's loads and the slow ring. The offset at zero input then fell to about 4 ps. The chop removes what is left from every reading.
