# loop10: ten-cycle run not started in lock, pass figures that could not fail

A reading of the ten-cycle run's waveforms showed that it did not start in lock. The in-place reading held vctrl with a source through 1 ohm, and in it the whole IP's oscillator still drifted from -4.1 to -12.4 MHz between 1 and 14 ns at tt. In the ten cycles themselves it ran 440 to 590 ppm off. The figures could not catch a loop that does not correct. At ss the phase error grew from 59.8 to 61.8 ps while correction_ok read 1, because it only asked for a move of the integrating capacitor. The count rounded the oscillator's phase, so it hid any error under half a cycle. The reference opened at the sine's zero and put a 0.73 V runt on ref 3.2 ns before the first counted edge.

Holding the reference low while the IP settles does not work either. The first fb edge leaves dn on, and the pump then pulls vctrl down at about 125 mV/ns.

The run is now built as follows:
- vctrl and the filter's inner node are preset by initial condition, with no source on the IP's nodes. The reference starts at the first fb edge (taken from the fit's runs, then from the previous attempt), shifted by the pump's offset, so the pump sees only the oscillator's own start-up drift.
- After three reference cycles the run is stopped in ngspice. The oscillator is read over its last 32 cycles and printed as in_place_error_ppm. Only when it is within 19.5 ppm over each of the last two whole reference periods is the reference moved 60 ps ahead of the next fb edge and the run resumed for ten cycles. This is the same deck rerun with the reference moved, without paying for the settling twice. Otherwise vctrl's initial condition takes a Newton step (the fit's slope, then the in-place secant) and the run starts again.
- The reference source opens a quarter period before its first edge, where the sine is at its lowest, so neither the start nor the move makes a runt. It still drives ref through 100 ohm with 50 ps edges.
- The count is of real oscillator edges in each reference period. The gates are moved to halfway between two oscillator edges so that the 20 ps of phase correction cannot carry an edge across a gate.
- correction_ok is 1 only where the error shrinks by at least half of the linear loop's prediction, and ends smaller than it started. The prediction uses the pump's up current at the start point and R1, C1 and C2 from the filter's admittance, both measured at the corner, with the oscillator's gain from the fit. R1 C2 spreads each correction, so at tt with 90 MHz/V the prediction takes 60 ps to 39 ps in ten cycles, against 29 ps for a single pole.

Unit tests cover a loop that does not correct, a correction under half the prediction, a sign slip in the error or in the gain, counts of 31, 33 and 16, and a tank edge 3 ps from the first reference edge.

At 50 points a cycle a reading moves by some 15 ppm from run to run, about as much as the window it must meet, so the Newton steps took three or four whole-IP runs at first. They now run on pll_top alone, with the monitor's taps held idle and the lane loads, whose readings track the whole IP's within 1 ppm. The whole IP runs once from pll_top's vctrl, must read within 19.5 ppm itself, and only then goes on into the ten cycles (two more Newton steps on the whole IP are allowed before the bench fails).

The oscillator was still settling from its initial conditions when the reference moved, by hundreds of ppm a cycle. The failure note "loop10: oscillator still settling when the reference moved" has the cause and the start that replaced this one: the tank's coupled nodes from a settled run, vctrl's start-up dip, the reference at the pump's offset and readings over each of the two reference periods before the move.

In `signoff sim ... loop10` at tt, ss and ff the whole IP read -1.1, -2.3 and -4.2 ppm on its first run. The phase error went from 59.8 to 32.6 ps at tt (prediction 39.0 ps), from 59.9 to 36.9 ps at ss (prediction 39.8 ps) and from 59.6 to 34.0 ps at ff (prediction 38.8 ps), with 32 oscillator edges in every reference period, at 1050, 984 and 1060 CPU seconds.
