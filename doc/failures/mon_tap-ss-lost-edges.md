# mon_tap: comparator outputs lost at ss

## Seen
In the front-end bench, three of the eight fixed-seed samples at ss lost start edges in chop state 1, and at ss, -40 C no sample gave a start edge at all, so those runs end with the bench's error. In sample 1 at ss, -40 C the stop line's differential went negative 40 ps before its lane crossed vdd/2 and stayed there for 150 ps of the 200 ps half period, and the comparator's last stage fell to 0.64 V for too short a time to pull its inverter's output above 0.7 V.

## Cause
The preamplifier's rising and falling outputs differ in shape (failure note "rising and falling edges 20 to 74 ps apart"), and at ss that difference grows until each comparator stage shortens the pulse further. The second build also lost edges at ss, -40 C, on its rise-to-fall readings.

## Fix
Attempt 2 gives the preamplifier mirror-image outputs (note "rising and falling edges 20 to 74 ps apart") and ends each comparator in a mirror-loaded stage whose single output sets its own threshold. With the attenuated preamplifier but the old resistor-loaded third stage, ss, -40 C still gave a start edge only once in seven or eight periods, because the output inverter's threshold sat 0.3 V above the middle of the stage's swing and the output stayed low for 70 ps of a 200 ps half period. With the mirror stage, and the comparators' currents doubled in half the load resistance, every sample at every corner, ss at -40 C included, gives every edge.
