# mon_tap: start line fired when arm rose

## Seen
In the tt pairing run, 4 of 128 rise-to-fall readings were mispaired, one for each selection and always at the same arm instant relative to the start phase. The start line rose about 100 ps after arm, with no start edge in between.

## Cause
The pairing flops reset only their output. arm had fallen 49 ps before a start-detector clock edge, so stage 1 of the start flop was still rising when stage 2 evaluated, and the precharged stage-2 node was left half discharged. When arm rose again, the output stage was released with that node high and pulled the output down.

## Fix
Reset now also sets the flop's first-stage node, so a clock edge during reset always leaves stage 2 discharged. The same tt pairing run then had no mispaired reading, with the line interval within 2.9 ps over all 16 arm instants of every selection.
