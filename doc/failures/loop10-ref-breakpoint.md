# loop10: time step too small at a reference edge

The whole-IP run at tt stopped at 33.36 ns with "Timestep too small" and a step of 5e-24 s, which is one rounding unit of the time at 33 ns. The node named changed with every attempt (the quad's output driver, the oscillator's mirror, a code source), and every attempt stopped at the same instant, the start of the fifth falling edge of the reference pulse source.

Rounding the pulse delay to 0.1 ps, gear integration, a PWL source with the same corners and `minbreak` all stopped there again. Shorter edges (40 ps) or a 2 ps largest step got past it, which shows the cause was the breakpoint itself: the solver reached a time one rounding unit short of the pulse corner and could not take the last step.

The ten-cycle run's reference is now a squared sine (a tanh of a sine) through the same 100 ohm, which has no breakpoints, with 50 ps edges that cross vdd/2 exactly at the set instants.
