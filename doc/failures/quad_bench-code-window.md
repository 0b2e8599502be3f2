# quad bench: trim tables read before the codes had acted

## Seen
In the first tt run of the quad bench (mismatch sample 1, run outside signoff while designing), each trim window read its edges 0.2 ns after the codes changed. The skew tables came out of order, for example I's rise 2.2 ps late at code 42 and 0.1 ps late at code 52, and a phase whose edge came early in a window showed no move at all. At ss with the extracted quad (mismatch sample 1), I's rise had moved 4 ps of skew code 0's 27 ps 0.33 ns after the change, 16 ps 0.71 ns after it, and the whole move 1.1 ns after it.

## Cause
A new trim code reaches the converter's output edges about 0.35 ns after its bit sources switch at tt, and takes up to 1 ns to settle at ss with the extracted quad. Edges that came sooner still carried part of the previous code.

## Fix
Each code window lasts 1.4 ns and its edges are read in its last period, 1 ns after the change. The run at the reached codes waits 1.4 ns before its figures. The logic holds its codes for many conversions, so the monitor and the calibration are not affected.
