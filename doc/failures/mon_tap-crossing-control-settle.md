# mon_tap: readings after a pol or chop change mistimed at ss

## Seen
At ss, 125 C without mismatch the front-end bench read 0.59 to 1.54 ps of phase-specific delay, from the configurations that follow a change of pol or chop: the timed edge was 1 to 5 ps off the same selection's later edges, and the edge one period earlier still 9 ps off.

## Cause
pol reached 18 selection and crossing-control gates through a 2/4 um inverter, and the stop-crossing level came from pol and chop through 0.5/1 um transmission gates into the buffer that drives 128 um of switch gates. At ss these settled over more than a nanosecond. chop and its complement drove 128 um each from 2/4 um inverters.

## Fix
The pol and chop buffers and the stop-crossing buffers are 6/12 um and the pol-chop transmission gates 2/4 um. The same bench at ss now reads 0.26 ps, and no timed edge is more than 0.6 ps off its selection's later edges.
