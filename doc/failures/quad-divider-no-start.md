# quad: latch pair did not divide

## Seen
In the tt run of the quadconv testbench, with the latch loads at their intended 180 Ohm, ical and icalb sat together near 1.65 V and the supply current was 3.8 mA. No output edge was found, so every measurement failed.

## Cause
Three faults were found together:
- The instance multiplier `m` does not reach the resistor inside the kit's two-level res_high_po subcircuit, so the earlier load of `m=4` was a single 720 Ohm resistor. The pair only divided because of that large swing.
- The standard-Vt pairs needed close to 1 V of gate drive at 1.25 mA, which left the tail in triode at 65 mV and the hold pair with a loop gain near 1.
- A perfectly symmetric pair started from a balanced operating point stays there in a noiseless simulation.

## Fix
Each load is three res_high_po_1p41 instances in parallel. The clock, sense and hold pairs are nfet_01v8_lvt (24, 16 and 24 um), and the AC-coupled clock gates are biased at 0.6 vdd. The start was first made definite by one femtofarad of extra wire load on icalb. That nudge was an asymmetry in the product cell, so it was removed, and every deck that simulates the quad now sets ical and icalb apart with an initial condition.
