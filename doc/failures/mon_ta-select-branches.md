# mon_ta: selection branches 14 ps apart

## Seen
With the inputs steered by a static AND-OR-invert gate on each side, the offset read with zero = 1 was -14 ps at tt and -22 ps at ss, while the readings themselves showed none.

## Cause
zero feeds in1 through the first branch of side 1 and the second branch of side 2. In a static AND-OR-invert gate the two branches' pull-ups sit at different places in the series stack, so a rising input through one branch pulls down more charge than through the other.

## Fix
The selection gates are precharged by arm and have no pull-up in the signal path, so both branches of both sides are alike. Each select device sits between the output node and its input device, so an input that its side does not take kicks no charge onto the node. The offset with zero = 1 then fell to -0.5 ps at tt.
