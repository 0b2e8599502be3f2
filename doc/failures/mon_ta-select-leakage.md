# mon_ta: first conversion after a change of zero

## Seen
At ss the first point of the gain sweep, which followed the conversions with zero = 1, moved by 2 to 3 ps against the rest, once early and once late as the keeper was changed.

## Cause
The selection node is dynamic. When zero falls, a select device that turns on shares the node's charge with its internal node, and the select device then leaks the node down. A 0.42/1 um keeper held it at 1.61 V against 1.71 V.

## Fix
The keeper is 0.42/0.15 um, which holds the node at vdd. The logic must discard the first conversion after zero changes, and the bench takes one spare conversion there too.
