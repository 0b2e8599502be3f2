# quad: dummy load on Q and Qb unlike div2's clock gates

## Seen
The dummy load on qcal and qcalb was two nfet_01v8 gates (W 3 um) with source and drain at vss. div2's clock gates on ical and icalb sit on their latches' tail, which moves with the clock, so the two sides of the latch pair saw different loads. The quadconv testbench could not show it, because it loaded ical and icalb with the same grounded gates as the dummy.

## Cause
A gate over a grounded channel is in strong inversion the whole cycle, while div2's clock pair switches between saturation and cut-off with its source following the clock. The grounded gates load about 30 % more than div2's, and the side with the lighter load (ical) switches earlier.

## Fix
The dummy is now a copy of div2's latch pair (`quad_divcopy`), with div2's devices, 1.5 kOhm loads and a 0.3 mA tail of 15 units of the quad's bias diode. It divides qcal as div2 divides ical, and its slave outputs carry the gate load of div2's converter pair. The quadconv testbench now loads ical and icalb with div2 and tspc8 themselves, and prints the I-Q skew at code 32 (`iq_skew_ps`).

With div2 on ical, the old dummy gave +0.06 ps of I-Q skew at tt and +0.12 ps at ss. The copy gives -0.05, -0.02 and -0.07 ps at tt, ss and ff, and the quad draws 0.6 mA more. Runs: quadconv testbench at tt, ss and ff through `signoff sim`, and the old netlist in the same testbench at tt and ss.
