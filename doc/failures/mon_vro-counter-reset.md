# mon_vro: counter left reset with a wrong count

## Seen
In a tt run of mon_vro alone, the count read 0100010 a few hundred picoseconds after rst fell, before any ring edge.

## Cause
In the ripple counter every stage above the first is clocked by the stage below, whose output is high during reset. A TSPC stage whose clock is high on release evaluates its output from the first latch node. Reset forced only the output, so the stage flipped as soon as reset was released.

## Fix
Reset now also pulls the first latch node high and breaks its pull-down, so a stage released with its clock high keeps its reset state. The count now reads zero after reset and counts one per slow-ring period.

## Now
In the rebuilt mon_vro every counter stage is clocked by a node that rests low in reset, so reset pulls the output alone and no stage is released with its clock high.
