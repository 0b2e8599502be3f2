# mon_vro: full count wrapped to zero

## Seen
At tt and ss without mismatch, +40 ps and -40 ps at the amplifier's input ended with count 0, done high and over low.

## Cause
The count reached 127, and full then set the end latch, whose output passed a pass gate to the count clock. From the count edge to the end latch took about 500 ps (the last toggle, its output inverter, the NAND4 and NOR2 of the full decoder, and the latch's 1 um pull-ups), longer than a slow period of 437 ps, so one more count wrapped the counter to 0 before the clock was stopped.

## Fix
full stops the count clock directly through a third input of its NOR gate. It rises at least 300 ps after the count that sets it, so it never cuts a count pulse short, and it is always there before the next slow edge. The end latch's pull-ups were made 4 um. +40 ps and -40 ps then ended at count 127 with over high and the right sign at tt, ss and ff.
