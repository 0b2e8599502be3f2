# mon_vro: over-range read with the wrong sign

## Seen
In the ff run of the monitor testbench, a spacing error of +40 ps ended with count 2, done high and over low. At -40 ps the count was 1 with over low, so the logic could not tell either case from a small in-range reading.

## Cause
At +40 ps the lag between the rings, with the built-in lead, reached about 0.9 of a slow-ring period. The first fast edge then fell in the short gap of the coincidence window, so done fired at once. At -40 ps the fast ring started first and done also fired at once, but nothing marked it as out of range.

## Fix
The vernier step is made smaller (trim gate 0.47 um against 0.42 um) and the lead shorter, so 127 counts take about 0.55 of a slow period and a +40 ps error saturates the counter well inside the window. A flop clocked by the delayed stop edge samples the start edge. When the stop edge comes first, over is raised and the counter is held clear, so a -40 ps error reads 0 with over high (tt run of mon_vro alone, start 40 ps after stop).

## Now
The rebuilt mon_vro takes the sign from an arbiter and converts the magnitude alone, so neither the lead nor the stop-edge flop described here remains (mon_vro-crossing-gates, mon_vro-full-wrap).
