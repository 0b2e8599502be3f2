# mon_vro: part bench too slow, and long conversions sensitive to the solver

## Seen
The digitizer's part bench takes 95 to 160 CPU s a sample against the 8 s aimed at. On one ss mismatch draw (seed 3, with the cell's own device order), the +40 ps conversion read 109 at a 20 ps largest step, 107 at 10 ps with device bypass, 103 at 20 ps with bypass, 102 at 50 ps and 97 with reltol at 3e-3.

## Cause
Each saturating conversion runs 128 slow periods (about 50 ns at ss) of a 391-device cell. The transient needs 15 to 20 ps a point whatever the largest step allows, at about 5.7 Newton iterations a point and 2 ms an iteration, so the two saturating conversions take about three quarters of a sample. The count of a long conversion is the phase difference that the two rings accumulate over the whole conversion, so a solver error of 0.05 % in either period moves it by several counts near full scale. A larger step, bypass or looser tolerances therefore change the over verdict of a sample near full scale and cannot be used to save time.

## Fix
Not fixed yet. Timing the rings in the -10 ps conversion instead of a separate 6 ns run at a 5 ps step gave the same step within 0.002 ps at ss and 0.004 ps at ff, but saved less than the run-to-run spread of the CPU figure on a shared machine (samples 1 to 4 at ss took 94, 108, 101 and 115 s against 94, 116, 103 and 115 s), so the bench keeps the separate run. A sample near 30 CPU s needs fewer devices in mon_vro or a shorter full-scale test that the plan accepts.
