# mon_vro: count bit left between the rails

## Seen
In a tt conversion at -2.5 ps at the amplifier's input, count1 ended at 0.48 V. After a first fix, the second tt sample of the fixed-seed run left count0 at 1.02 V at -10 ps, and an ff conversion at +1.2 ps left it at 1.09 V.

## Cause
The count clock ran on the slow clock's rise and was gated by ended. The decision on a fast edge reaches ended 250 to 420 ps later (the divider toggle, two inverters, the flop and the end latch), which is about a slow period at tt and more than one at ff, so ended could rise while a count pulse was high. A TSPC toggle whose count pulse is cut, and whose clock then stays low, holds whatever level its output had reached.

The first fix held ended in a pass gate while the count clock was high. That moved the hazard to the moment the gate shut, which still fell near the decision, and the held node floated while the rings rested.

## Fix
- The count clock runs on the slow clock's fall, half a period after the slow edge. The decision that ends a conversion then always arrives after the count of its own slow period and before the next count, with more than 100 ps to spare at every corner.
- The pass gate opens only while the slow clock is high, so ended reaches the count gate between count pulses, and reset clears the held copy.
- The first counter stage rests with its clock high, so it is a TSPC toggle whose reset holds its first node low and its second high.
- full enters its last gate as bit0's own output, so it follows the count that sets it by about 110 ps and stops the count clock before the next count.

The tt and ff runs without mismatch then ended every conversion at logic levels, and +40 ps and -40 ps saturated.

## Seen again at ss
In the third ss sample of the fixed-seed run, the -2.5 ps conversion left count0 at 1.12 V. Rerun alone, the same sample showed the decision reaching ended about 640 ps after the fast edge (370 ps to the odd coincidence flop's output and 270 ps through the end latch at 1.71 V and 125 C), beyond the 1.5 slow periods (584 ps) that the timing above allows, so ended reached the pass gate just as it shut.

## Second fix
The decision's delay in slow periods varies too much across corners for any gate that is transparent for half a cycle. Measured from the slow clock's rise of the coincident edge, ended rose after 0.0 periods at ff, 0.25 at tt, 0.65 at ss and 0.69 at ss and -40 C, so its phase spans most of a cycle.

- The count now runs on the slow clock's rise, and ended passes a TSPC flop clocked on the slow clock's fall (slow_cb) before the count gate. The flop's output changes only while the slow clock is low, when the count gate is shut, so a pulse can no longer be cut short whatever the decision's delay.
- Two small inverters after ended place its arrival between 0.3 and 0.9 of a period after the slow rise (0.32 at ff, 0.37 at tt, 0.89 at ss, 1.07 at ss and -40 C), which leaves at least 37 ps before the slow clock's fall and about 150 ps after it at every corner.
- The flop rests in reset with its output low, which blocks the count at the first slow rise, so the count keeps its meaning (reset's 127 wraps to 0 on the second slow rise). Its first node is held low in reset as well, because a low data input leaves that node undriven while the clock rests high, and without it the flop woke with its output high.
- The pass gates and their reset devices are gone, and the fast ring's side carries the same flop and count gate as clock load.

The added devices shift the mismatch draws of the devices after them, so the failing sample cannot be repeated exactly; its rings are unchanged (step 1.629 ps against 1.628 ps). Seed 3 at ss, drawn with the cell's own device order, ended the -2.5 ps conversion at logic levels with count 4, as it did at ss and -40 C (count 13) and at tt and ff, and the decision's arrival above was measured on it. The fixed-seed run then ended every conversion at logic levels in 8 samples at tt, ss and ff, and in samples 1 to 4 at ss and -40 C.
