# quad bench: the quad stops at duty code 63 at ss

## Seen
At ss (mismatch sample 2, run outside signoff while designing), the code window that sets every duty code to 63
stopped all four phases for about 2.4 ns, and they ran again 1.4 ns after the codes went back to 32. The bench
then ended at that window with no figure. In the same sample the calibration left Q's duty code at 63, and the run
at the reached codes stopped as well.

## Cause
The drawn quad's converter does not toggle at duty code 63 at ss (J4 of the plan, as in the crossing at ss and
-40 C). spacing_cal leaves the code of a search step at its trial value when every conversion of a reading times
out, so a stopped phase stays stopped.

## Fix
Not fixed in the quad, which this bench only measures. The bench now records a table code at which the quad stops
as dead (figure dead_codes), extends that trim's table from its live codes, and lets the model's conversions on a
phase whose codes reach a dead code time out, as the monitor's would. A run at reached codes that stop the quad
ends the bench with that message and no after-trim figure. The window with every duty code at 63 is the last of the
table, so no group's mid-code edges follow it, but at ss the mid-code figures before trim are read only 0.6 ns after
the phases run again and carry that restart.
