# quad layout: unequal loads on the latch outputs

## Seen
The first drawn quad that matched its schematic missed the quarter-interval row at ss. On the extracted netlist in the quadconv testbench the worst interval was 97.6 ps (Q rise to Ib rise) at ss, 2.35 ps from a quarter period, and the I-Q interval was 101.6 ps at tt (1.62 ps). Extraction gave ical 76.2 fF, icalb 72.2 fF, qcal 85.6 fF and qcalb 87.1 fF of wiring.

An earlier floorplan of the div2 copy was worse. With both copy latches upright, their clock pairs behind the tail rows and their trunks 9.5 um from the rows, qcal carried 82 fF against 57 fF on ical. The quadconv testbench on that extraction, with the four converters taken from their schematic in a deck assembled for the check, put Q 3.7 ps late at tt.

## Cause
qcal and qcalb drive the div2 copy through its own clock lines, trunks and gate stubs, about 11 fF a net with 4 fF between the two. ical and icalb end at the port, where the testbench hangs div2 as a schematic behind a 5 fF estimate of its route, so the Q side is the heavier. Within each pair, the crossing between master and slave and the converters' input pins left ical about 4 fF heavier than icalb and qcalb about 1.5 fF heavier than qcal. With unequal loads the two crossings of a pair move apart, and at ss the converters' slower input stage turns that into edge timing.

## Fix
- The copy's latches are turned over, so their clocked pairs sit next to the channel, and the slave is mirrored, so the clock lines are 13 um long. The copy's trunks sit 4.5 um from its rows.
- The div2 port repeats the copy's two clock lines, turned half round, so that ical and icalb see the same line shape as qcal and qcalb up to the copy's trunks.
- The lighter output of each pair gets a longer crossing line: icalb 33 um, qcal 12 um. Extraction now gives ical 77.6 fF, icalb 77.6 fF, qcal 86.7 fF and qcalb 87.1 fF.

The quadconv testbench on the extracted quad now gives 1.30, 1.57 and 1.45 ps at tt, ss and ff (`signoff run signoff/quad.toml`). The remaining I-Q offset (Q 1.3 ps late at tt) is the copy's own clock wiring, which div2's schematic does not carry.
