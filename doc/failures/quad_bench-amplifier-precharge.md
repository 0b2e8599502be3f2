# quad bench: mon_ta read once only

## Seen
In the first run of the bench's mon_ta slots (tt, mismatch sample 1, outside signoff), the amplifier's outputs rose in the first slot and never fell, so every later slot had no output edge.

## Cause
The slots dropped arm about 0.1 ns before the inputs fell at mon_ta, and re-armed 0.2 ns later. The precharge fought the still-conducting discharge path and the second stage's 14 fF node reached only 0.75 V before arm rose again.

## Fix
The inputs now fall first, arm follows about 0.1 ns later at mon_ta's pins, and it stays low 0.4 ns. Every slot then gave both output edges. The logic holds arm low for a whole logic cycle between conversions, so the monitor itself was not at fault.
