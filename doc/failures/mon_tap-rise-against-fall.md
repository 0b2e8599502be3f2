# mon_tap: rising and falling edges 20 to 74 ps apart

## Seen
In the front-end bench, each phase's falling edge reaches the stop comparator's restored output 20 to 23 ps after its rising edge at tt, 58 to 74 ps at ss and 10 to 11 ps at ff over the fixed-seed samples, against 1 ps (K3). The common part of the row read 23.1 ps at tt, 73.7 ps at ss (five samples of eight) and 11.2 ps at ff, and the per-phase spread 2.32, 9.59 and 1.30 ps in the worst sample. Timing each stage (with two comparator stages) for Q's edges on the stop line in chop 0 gave 8.8 ps in the preamplifier, 7.5 ps in the crossing switch and multiplexer, 1.4 ps on the line, 5.4 ps in the comparator and 4.5 ps in the inverters.

## Cause
The preamplifier is driven from one side. A rising lane turns the phase device hard on and pulls its output down fast, while a falling lane leaves the reference device to take the current from a common source that is still settling, so the two differential waveforms differ in shape and slope. Every later stage has a finite bandwidth and turns that difference into delay, so the gap grows along the path although the comparators see the same transition for both edges.

In a bench of one preamplifier into ideal 40 fF loads with ideal bias and references, the nfet pair alone differs by -2.7 to +2.0 ps between its edges over tt, ss, ff and ss at -40 C, and an nfet pair and a pfet pair summed on common loads by +3.7 to +6.5 ps. The pair's own delays are therefore not the main part.

## Fix
Attempt 2 drives each pair through a compensated attenuator of a fifth, so the common source moves a fifth as far and the pair is never cut off hard, and puts 20 fF from the phase gate to the common source, so the outputs' common mode does not step with the lane's direction. Without the capacitor the falling edge still came 2.1 ps late at tt; with it, and without mismatch, the common part reads 0.64 ps at tt, 2.06 ps at ss, 125 C, 0.97 ps at ff and 0.10 ps at ss, -40 C. The preamplifier's own output still crosses 1.75 ps later after a rising lane edge than after a falling one at tt, and the capacitor was set for the whole path.

Over the fixed-seed samples the common part reads 0.36 to 2.07 ps at tt, 0.02 to 3.96 ps at ss, 0.38 to 2.01 ps at ff and 0.05 to 1.61 ps at ss, -40 C, and the per-phase spread 1.2 to 6.0, 2.3 to 13, 1.0 to 3.8 and 1.8 to 8.8 ps. The spread and most of the common part's sample-to-sample change now come from the pairs' offset, which the attenuator multiplies by five (note "attenuated input multiplies the pair's offset"). The systematic 2.1 ps at ss, 125 C, where the comparators' delay (386 ps) reaches the lane period, is not fixed yet.
