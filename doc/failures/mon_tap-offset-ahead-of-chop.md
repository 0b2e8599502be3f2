# mon_tap: offset ahead of the input chop

## Seen
With each pair's gates exchanged by the chop (attempt 3), the eight fixed-seed samples read a phase-specific delay of 0.92 to 2.75 ps at tt (sigma 0.56 ps), 1.94 to 7.21 ps at ss and 0.72 to 1.73 ps at ff, against 0.5 ps. Attempt 2, with the chop behind the preamplifiers, read 0.76 to 3.02 ps (sigma 0.85 ps) at tt. In every sample each phase's rising and falling stop edges move in opposite directions by up to 4.4 ps at tt and 8.8 ps at ss, so the error is a threshold offset referred to the lane.

## Cause
Not found yet. The chop cancels the pair's own offset: 5 mV put in series with one reference gate moves Q's two chop states about 4 ps apiece in opposite directions and leaves 0.1 ps in their mean. With ideal 60 ps lane edges in place of the converter stages (the stages kept on dummy loads, so every device draws the same random values), the worst ss sample reads 2.85 ps in place of 7.21 ps and a spread of 3.3 ps in place of 12.7 ps. The ideal edges are about twice as steep, so most of the error is a voltage ahead of the exchange, and the drivers' own mismatch may add a part. By Pelgrom arithmetic the attenuator's resistors (res_high_po 2.06 % um, 0.25 % and 0.5 % on 12 k and 3 k) give about 0.8 mV at the gate and 0.3 ps a phase, several times less than seen. The 16 um chop switches carry no DC current, and their resistance mismatch moves the 24 ps lag by under 0.1 ps. A run with the attenuator resistors in the wider kit resistor drew new random values for the other devices, so it could not isolate them.

## Fix
Not fixed yet. The next runs should give one group of devices at a time its mismatch (the attenuators, the chop switches, the comparators), with the others held at nominal, to find the term before the circuit is resized.

The committed mon_tap is attempt 2, which has no input chop; this note keeps what attempt 3 showed for the next one.
