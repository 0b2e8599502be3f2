# loop: divider "lag" that fitted nothing

The loop bench logged a divider lag as a delay and passed it on, and the behavioural model's comments called the dividers fitted. The lag was the oscillator's phase at each fb edge modulo 32, averaged. Because the oscillator's start phase is free, that number is the start phase and says nothing about the dividers.

The loop bench now measures the real delay. It starts at an fb rise and walks back through every stage's own clock edge (tspc8's inner clocks, div2's input, div2's slave latch, the quad's latch, vcobuf's output) to the tank edge that clocked it, in the fit's own runs at each level. At tt that gives 728 ps, changing by under 2 ps across the vctrl window. The delay goes to the loop model. The behavioural oscillator in the settling run leaves it out, because a constant delay only moves every fb edge, which the start phase places anyway. At the loop's 1.3 MHz crossover it would cost 0.2 degrees.
