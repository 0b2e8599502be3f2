# mon_tap: stop edge taken before its start edge

## Seen
With a transmission-gate tree as the crossbar, a tt run of mon_tap with arm 0.5 ns after time zero gave a stop edge 285 ps before the start edge. The line clock at the line flops peaked at 1.45 V in pulses about 100 ps wide.

## Cause
The two series gates and their junctions could not pass the tap stages' pulses at 2.5 GHz. The start-line flop missed the first start edge while the stop-line flop, retimed from the same arm, took the next stop edge.

## Fix
The crossbar is two levels of AOI22, which restore every edge. The same run now pairs the intended edges in both chop states (I to Q reads 87 and 94 ps, Ib to Qb 85 and 92 ps).

The rebuilt front end has no AOI22 crossbar. Its multiplexers are pfet switches on the preamplifiers' differential outputs, ahead of one comparator per line.
