# mon_ta: chop state moved the offset through a select line

## Seen
With zero = 1 the circuit is the same in both chop states, yet the output difference moved by 7.5 ps (1.3 ps at the input) between them.

## Cause
The select line of side 1 came straight from a NAND gate of chop and zero. It was held high by two pfets in one chop state and by one in the other, so the kick from the selection gate's falling node moved it by different amounts.

## Fix
All four select lines are driven by like inverters. The chop states then differed by less than 0.01 ps at the input.
