# Monitor testbench: one undefined count stopped the whole bench

## Seen
In the monitor testbench at tt and ss, two of 28 conversions ended with count0 between the rails. The bench then stopped with an error and printed no figure at all, so the idle current and device rows were not judged either.

## Cause
The count decoder raised on a bit between a fifth and four fifths of the supply, as it should, but nothing above it caught the error for a single conversion, so it ended the bench like a failed simulation.

## Fix
A conversion that ends without a defined count, or without done or over, is now counted as a miss in the figure missed, which has its own row (at most 0). Every figure that needs the missed conversion is left out, so its row fails as not measured, and the over-range figures read 0 for a missed case. All other figures are still printed. A failed ngspice run still stops the bench with a non-zero exit. In the tt run after the change, two conversions missed (rf1 at chop 0 with count0 at 0.599 V, rf2 at chop 1 with count0 at 0.896 V), and the bench printed 47 figures, among them the idle current.
