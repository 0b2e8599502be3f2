# mon_tap: first pair read before the reference settled

## Seen
In the monitor bench at tt, with arm rising 0.5 ns after time zero, the Ib-to-Qb pair left mon_tap 73 ps apart instead of about 98 ps, and the code search clipped the delay code at 0.

## Cause
arm was retimed at the first falling edge of the start line, about 1.5 ns after arm rose. The mid-supply reference and the tail bias start from their idle levels and had not settled by then.

## Fix
arm reaches the retiming flop through about 3 ns of RC (res_high_po and a MIM capacitor), so the first pair is taken after both have settled. The flops are still reset by arm itself.

The rebuilt front end retimes arm without the RC. Its reference and bias settle within about 1 ns of en rising, so arm must rise at least 1 ns after en.
