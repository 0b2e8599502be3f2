# mon_tap: first edges after a selection change mistimed

## Seen
In the first runs of the front-end bench, the first start edge after a change of sel, pol or chop reached the comparator output up to 90 ps early, and the second one still 2 to 16 ps off, while later edges agreed within 0.1 ps. With dummy switches on the unselected multiplexer inputs, their open sides were bootstrapped to 2.15 V.

## Cause
The decode ran through 0.5/1 um NAND gates and transmission gates into 16 um of switch gates per select, so a new selection took 450 ps and both phases drove a line together for part of it. chop, pol and en each drove 50 to 200 um of gates from small inverters.

## Fix
The decode is a NOR per sel value, transmission gates of 2/4 um picked by pol and a 2/4 um inverter per select; en, chop, pol and the stop-crossing level have their own buffers. A selection now settles in about 250 ps. The dummy switches were removed (about 0.08 ps of lane delay now moves with the selection). The bench starts each selection 750 ps before the edges it times.
