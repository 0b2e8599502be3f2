# mon_tap: front-end bench costs 30 to 45 CPU seconds a sample

## Seen
The front-end part of monitor_parts takes 30 to 45 CPU seconds a sample on the shared machine against about 7 planned, so 8 samples cost 4 to 6 CPU minutes a corner against the bench's 3 minutes for all three parts.

## Cause
The cell holds 297 devices and the transient runs 26 ns at a 4 ps maximum step: 16 selection and chop configurations of 1.3 ns, each of which must settle from its selection change for 750 ps before its edges are timed, 2.45 ns of start-up and 2 ns with en low. Every configuration adds a figure (each phase's start edge in both chop states twice, its rising and falling stop edges in both chop states), so none can be dropped.

## Fix
Not fixed yet. A shorter run needs a faster selection decode and fewer devices (the decode and the flip-flops are still about 110 devices).
