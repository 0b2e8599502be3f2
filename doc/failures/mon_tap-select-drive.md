# mon_tap: comparator x slower than comparator y

## Seen
In a tt run of the monitor with sel 0, the input of comparator x rose 36 ps after phase I and the input of comparator y 15 ps after phase Q. With sel 1 the difference stayed with comparator x, so it was a property of the comparator, not of the phase.

## Cause
The pair-select gates of comparator x were driven by a small inverter from pol, while those of comparator y were tied to the rails. The select switch is 16 um wide, so the tail's swing coupled into the weakly held gate, raised the switch's resistance and slowed the pair.

## Fix
Both comparators' select gates now come from like 1/2 um buffers, comparator y's with their inputs tied to the rails. The remaining start-to-stop line offset is common to every reading and is taken up by the delay code.

The rebuilt front end has no comparators x and y. Its start and stop comparators have fixed roles and take no select.
