# loop10: count error of 1 at ff

In a whole signoff run, loop10 at ff printed count_error = 1 while tt and ss printed 0. The ten-cycle run had started with the oscillator about 10 MHz slow, and the phase error grew from 60 ps to 173 ps over the ten cycles.

Two causes met. The run's start vctrl came from the oscillator bench, whose 40 fF buffer load is lighter than the quad's inputs, so the whole IP ran 13.6 MHz slower at the same vctrl. And the count took the oscillator edges inside each reference window, which reads 31 whenever a slightly slow oscillator's 32nd edge lands just past the window's end.

The run now reads the whole IP's oscillator in place, with vctrl held, and moves vctrl to the lock point before it starts. The count is the oscillator's phase advance over each reference and feedback cycle, rounded to whole cycles, with unit tests for a 0.2 % slow oscillator (32), one cycle too many (1) and half speed (16). The next whole run read 0 at every corner, and the ff phase error fell from 60 ps to 23 ps.
