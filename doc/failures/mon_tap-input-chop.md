# mon_tap: input chop leaves 6 ps between rise and fall

## Seen
A trial of attempt 2 moved the chop from the crossing switches behind each preamplifier to 16 um pfet switches that exchange each pair's gates (lane attenuator and gref), with the stop line crossed by pol alone. Without mismatch at tt the phase-specific delay was 0.22 ps, but every stop-line falling edge came 5.6 ps (chop 0) and 7.7 ps (chop 1) after the rising edges, so the common rise-against-fall part read 6.6 ps. Switches of 48 um left 5.9 ps. After each chop change the pairs' gates took about 3 ns to settle, against 0.75 ns for a selection change.

## Cause
Behind the switches the gate-to-gate difference crosses zero 23 ps after the lane crosses vdd/2 (0.2 ps with the attenuator on the gate), and its slope falls from 4.1 to 2.9 mV/ps. Through that lag a difference between gref and the attenuator's gate at a lane of vdd/2 turns into opposite shifts of the rising and falling edges. Raising gref by 5.0 mV moved the common part from +9.4 ps to +0.04 ps, and near that level it moves 1.6 ps a millivolt. The trial's gref, set to match the attenuator's resistive ratio, sat where the lag gave 6 to 9 ps. The comparator path only carries this on, because it has the same form with the chop at the inputs as behind the preamplifiers.

The phase-specific delay of 5 ps that the trial also showed came from the bench. Its first chop-1 segment was timed 750 ps after the chop changed, inside the gates' 3 ns recovery.

## Fix
The reference chain's top resistor is drawn 11.82 um long in place of 12.2 um, which sets the common part to 0.04 ps at tt without mismatch. The 20 fF from the gate to the common source now sits on both gates behind the switches, so both chop states see the same pair. The bench changes the chop 3.2 ns ahead of the first chop-1 segment, and chop must likewise change at least 3.2 ns before arm rises. Without mismatch the front end then reads 0.10 ps phase-specific, 0.11 ps spread and 0.04 ps common at tt. The level of gref is a trimmed value and holds the common part only as far as the lag holds over the corners. With mismatch the rows still fail (note "offset ahead of the input chop"), and at ss, -40 C the common part reads 3.9 to 10.5 ps because the trimmed level no longer matches the lag (note "rising and falling edges 20 to 74 ps apart"). The pairing bench still arms 1.0 ns after each chop change. It mispairs 0 of 64 readings at tt and 7 of 64 at ss, all at the first instants after a chop or selection change, and its port interval moves by 25 ps (tt) and 64 ps (ss). That bench needs the same 3.2 ns after a chop change.

Attempt 3 was run in a copy of the project and not adopted: its common rise-against-fall part at ss, -40 C and its pairing at ss were worse than attempt 2's, so the committed mon_tap is attempt 2, with the chop behind the preamplifiers.
