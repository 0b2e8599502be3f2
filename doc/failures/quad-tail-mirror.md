# quad: latch tail current set by the stack

## Seen
In the tt run of the quadconv testbench the tail node of both latches sat at 65 mV, and the latch current followed the clock bias instead of ibias.

## Cause
The reference diode was 1.2 um wide and the tail was built from 10 um fingers. The narrow diode has a higher threshold, so at its gate voltage the wide tail asked for well over 125 times 20 uA and was pushed into triode by the pairs above it.

## Fix
The tail is 125 copies (`m=125`) of the diode's own unit, W 2 um and L 0.3 um, so the ratio holds over corners. The converter tails were not affected.
