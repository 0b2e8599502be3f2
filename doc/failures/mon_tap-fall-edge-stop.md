# mon_tap: no stop edge in the rise-to-fall setting

## Seen
In the tt run of the monitor testbench, the reading from the Qb rise to the Ib fall stopped at its first front-end run, because the stop port had no rising edge. The rise-to-rise readings before it were normal.

## Cause
Each tap stage had a current-mirror load. For a falling edge the phase drives the output side, so the output could only be pulled high by mirror current from the device whose gate sits at the 0.87 V reference. That device could not pull the mirror's diode far enough at tt, and the output never crossed the following NAND's threshold.

## Fix
The mirror is replaced by a single load resistor on the output side, and the other drain goes straight to vdd. In both settings the output device turns off and the resistor pulls the output high. The input pair is widened to 12 um and the tail to 16 um so that, in the rising-edge setting, the device gated by the reference still pulls the output to about 0.3 V. In a tt run of the front end the Qb rising stage and the Ib falling stage now reach the line inputs 175 and 180 ps after their phase edges.

The rebuilt front end has no tap stages. Its preamplifiers use resistor loads on both outputs, and pol acts in the crossing switch behind them.
