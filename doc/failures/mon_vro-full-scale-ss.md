# mon_vro: plus and minus 40 ps not saturating at ss

## Seen
In the fixed-seed mismatch run at ss, +40 ps at the amplifier's input (200 ps at mon_vro) ended with done and a count of 95 to 122 in several samples instead of 127 with over, and so did -40 ps. Sample 1 has a step of 1.77 ps and read 200 ps as about 109.

## Cause
The step is the difference of two ring periods, so it follows the period across corners (1.0 ps at ff, 1.2 ps at tt, 1.5 ps at ss without mismatch), and its mismatch spread is about 18 % of the step at every corner. At ss, 127 steps of the mean step already span about 190 ps, and a sample one sigma above the mean spans more than 200 ps. The LSB window of 0.2 to 0.3 ps at the amplifier's input is only 1.5 wide against the step's 1.5 to 1 ratio between ss and ff, so the design step cannot be made smaller at ss without taking ff's mean LSB under 0.2 ps.

## Fix
Not fixed yet. Either the step's spread across corners must shrink (a step set by a load that tracks the period less, or a ring current that is trimmed per corner), or its mismatch at ss must come down to about 0.05 ps, which takes rings of several times the present gate area.
