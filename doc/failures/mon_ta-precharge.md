# mon_ta: ramps not precharged between conversions

## Seen
In the first slotted run the outputs of several conversions rose before their inputs, and the offset changed sign from one conversion to the next.

## Cause
The precharge pfets were 2 um and the stage inputs fell 400 ps after the lines, so with arm low for 700 ps the ramps reached only 1.1 to 1.4 V before the next conversion.

## Fix
The precharge pfets are 6 um and the inputs are sharp. The bench lets the lines fall 0.35 ns before arm falls and keeps arm low 0.75 ns. The logic must hold arm low at least 0.5 ns after the lines reach mon_ta low.
