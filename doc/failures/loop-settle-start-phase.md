# loop: settling run started 1.8 ns off instead of 0.25 ns

The first settling run at tt (scratch run of the loop bench, 0.3 us) showed a first phase error of 1808 ps where the step should be 250 ps.

The fitted divider lag (24.1 oscillator cycles) was added to the behavioural oscillator's start phase. The start phase is free, since the oscillator's phase at t = 0 is arbitrary, so it alone places the first fb edge, and adding the lag moved that edge by 24 cycles.

The lag is now only logged, and the start phase puts the first fb edge exactly 0.25 ns after the first reference edge.
