# mon_tap: idle pairs pumped charge into the shared lines

## Seen
In the first cut each phase had its own pairs for line a and line b, and all pairs drained straight into two shared line loads. In a tt transient of mon_tap alone (I against Q, chop 0) the line outputs swung about 0.3 V and never switched the line flops, so start and stop stayed low.

## Cause
The pairs of the unselected phases had their tails switched off, so their sources floated. Every edge of their phases charged those sources through the pair devices and pulled current out of the line loads at the edges that were being timed. An earlier variant also drew 300 uA while disarmed, because the idle pull-down on the line output reached the diode pull-up through the off pairs.

## Fix
Every phase now has one tap stage with its own mirror load, and the crossbar is CMOS logic after the tap stages. A tap stage picks its edge by swapping its inputs with transmission gates, so no pair is ever left with a floating source. Idle current is now a few nA.

The rebuilt front end has no tap stages of this kind. Every preamplifier keeps its tail current whatever the selection, and the multiplexers are pfet switches behind the crossing switches.
