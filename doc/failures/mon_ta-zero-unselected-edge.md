# mon_ta: the unselected input's edge moves the zero-input difference

## Seen
With zero = 1 both sides take in1, yet on one sample at tt the output difference moved by 2.4 ps (0.5 ps at the input) between two conversions of one trim code whose delay codes put in2's edge about level with in1 in one and about 60 ps before it in the other. The same two conversions with like delay codes differ by less than 0.05 ps at the input.

## Cause
in2 still reaches the gates of its two selection devices while zero = 1. We have not separated the path, and the likely one is their gate capacitance onto the precharged nodes behind them.

## Fix
Not fixed in the circuit, because it is 0.5 ps at most where we saw it, against 1.5 ps allowed for the residue. The parts bench runs the null with mon_dly at the code that brings the two lines together at mon_ta, as they are in a reading, so the residue is measured as the logic will see it. The offset at code 32 is taken with mon_dly at codes 31 and 32 and the trim's ends at codes 64 and 127, so the lines there can be up to 60 ps apart. Over the 24 samples the offset before the null moved by 0.05 ps or less against the earlier bench, which took it at code 0.
