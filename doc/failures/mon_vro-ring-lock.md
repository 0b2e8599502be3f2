# mon_vro: the two rings pulled into lock

## Seen
A tt run of mon_vro alone, with start and stop together, measured 475.14 ps and 475.17 ps for the slow and fast periods over 60 ns. The vernier step had fallen to 0.03 ps, and the count saturated with done never raised.

## Cause
The coincidence detector's gate loaded slow-ring nodes directly, and its flop was clocked from a fast-ring node. Kickback through these gates coupled the rings strongly enough for them to lock at a period difference of under 1 %.

## Fix
Every ring tap is now read through an inverter, with matching dummy inverters on the other ring. The same run then gave 398.9 ps and 396.3 ps, a 2.6 ps step, and done after 55 counts.
