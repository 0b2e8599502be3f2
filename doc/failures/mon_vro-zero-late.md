# mon_vro: count wrapped past zero

## Seen
In a tt run of the digitizer alone with the stop edge 90 ps early, the count reached 0, went on to 127 and ended at 110 with over high.

## Cause
The zero detector was a NOR4 with four 2 um series pull-ups on the count bits. Bit 0 fell 103 ps after the counting edge and notzero 184 ps after that, 35 ps after the next counting edge had passed the clock gate.

## Fix
The detector is two NOR2 gates and a NOR3 into a NAND3, which loads bit 0 with one small gate, and it gates the counter's clock directly. The same run ended at 0 with over high.

## Now
The rebuilt mon_vro counts up from zero and has no zero detector; full (count 127 with bit7) stops its count clock (mon_vro-full-wrap).
