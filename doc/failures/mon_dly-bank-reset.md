# mon_dly: step shrank with the time between readings

## Seen
With the bench's slots shortened from 3.2 to 2.8 ns, the fine step at ss fell from 0.91 to 0.80 ps and the range from 107 to 85 ps, while the delay at code 0 stayed at 66.4 ps.

## Cause
late2 was pulled down by a 1 um nfet. With the bank switched in, late2 and its capacitors had not fallen to ground when the next start edge came, so the switched capacitors took less charge and every code gave less delay.

## Fix
The second inverter's nfet is 4 um on both lines. The step and range at ss were then the same within 0.01 ps for 2.8 and 3.2 ns slots (0.99 ps and 125 ps). The earlier 8-sample runs had the short-settling error in their delay figures and were run again.
