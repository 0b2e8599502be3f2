# mon_vro: idle monitor drew tens of uA

## Seen
A 2 ns transient of the idle monitor (mon_en low, mon_rst high, the monitor bench's idle case) averaged 39 uA of supply current at tt, 33 uA at ss and 63 uA at ff, against the 5 uA of leakage allowed for an idle monitor.

## Cause
An operating point of the idle monitor at tt put about 19 uA through the output stage of each of two ring-divider toggles. The toggles were plain TSPC stages without reset. Once the rings stop, their clock rests at one level and the precharged node is held by nothing, so it settles between the rails and the output stage conducts from vdd to ground.

The count-enable flop had a second fault of the same kind. The slow ring stops with the flop's clock high, so the slave stays transparent and the master keeps the last done. After a conversion that is a one, and the slave then drives the output low against the reset pull-up for as long as the monitor sits idle.

## Fix
- The divider stages are now the counter's reset flops. With mon_rst high every node of these flops is driven, and the divider starts every conversion from a known state.
- The count-enable flop's master is cleared by a 0.5 um nfet on mon_rst. done is low during reset, so the master and the reset pull-up now agree whatever the clock level.

The operating point of the idle monitor then drew 39 nA at tt, 0.61 uA at ss and 8 nA at ff, and the monitor bench read an idle current of 0.030 uA at tt, 0.61 uA at ss and 0.006 uA at ff. The bench now reads the idle current with the phases held at a logic level. With the phases running, an ss transient of the idle monitor averaged about -2 uA, because charge from the lanes reaches the monitor's supply through the phase gates and comparator inputs, and that hides the leakage.

## Now
The rebuilt mon_vro has no count-enable flop. Every TSPC stage is reset on its output, and every stage's clock rests at the level that keeps its other nodes driven, so the idle operating point draws 0.015 uA at tt.
