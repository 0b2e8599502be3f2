# mon_dly: coarse bit beyond the fine range

## Seen
With the coarse bit raised from 56 to 60 units to widen the range at ff, the bench stopped on "the coarse bit leaves a gap beyond the fine code's range" at ss and ff.

## Cause
A single 60-finger switch and capacitor loads late2 more than the 63 units of the fine bank spread over six devices, so code 64 lay beyond code 63 and the codes between could not be reached.

## Fix
The coarse bit is back at 56 units. The range at ff comes from the fixed part (70 units) and a 9.3 um pfet driving late2, which put code 0 near 39 ps at ff and 63 ps at ss and code 127 near 132 ps at ff.
