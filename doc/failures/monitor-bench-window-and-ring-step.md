# monitor bench: fine-step window and ring step fixed at tt values

## Seen
The second build's monitor bench refined its step with a comb of breakpoints from arm to 1.8 ns after it (2.8 ns), while the later amplified edge came at up to 2.973 ns at ss. It also counted the rings at a 6 ps largest step, which gave 40 points to a 241 ps ring cycle at ff, under the 50 points a cycle that frequency readings take.

## Cause
The window and the step were constants chosen from tt. The amplifier's latency and the ring periods move with the corner, and nothing in the bench compared them with the run's own edges and rings.

## Fix
The bench now takes both from the corner's own waveforms before any reading:
- A setup run at a 4 ps largest step measures the amplified edges of the offset-null conversions and the slow and fast ring periods (xvro.slow0 and xvro.fast0). It fails if its own step gave fewer than 50 points to a ring cycle.
- Every later run takes the shorter ring period over 50 as its largest step, through the front end and the rings alike. The comb is gone, because a breakpoint every 8 ps cost about five points each and the uniform step was as good (below).
- The phases run until 0.25 ns after the latest amplified edge of the setup run and are then held low. Every conversion whose later amplified edge falls after that leaves its figures out, and window_margin_ps prints what is left.
- The readings run measures the ring periods of its own conversions again, and every figure that needs the LSB is left out if they took fewer than 50 points a cycle (ring_points).

At tt the readings run took 50.0 points to its shortest ring cycle (314.8 ps), and its phases ran 121 ps past the latest amplified edge of an in-range conversion. At ss the window ended at 2.81 ns, 248 ps after the latest such edge, and the rings (388 ps) again took 50.0 points a cycle. The ss run was stopped by the bench's 30-minute limit before its last conversion, so these ss figures were read from its waveforms by the same code afterwards. ff has not been run yet.

One reading in both chop states, run at 50 and at 100 points a ring cycle at tt on the cells as they stood at 09:30 UTC, gave the same counts. The lanes' interval, the lines' interval and the amplifier's input moved by 0.03, 0.07 and 0.07 ps, against an LSB of 0.2 to 0.3 ps at the amplifier's input.
