# quad: trim steps uneven and duty reach short

## Seen
The quadconv testbench, rebuilt to print codes 0, 32 and 63 of each trim, gave these figures at code 32 with the first-cut converters:

| corner | duty | offset of high time | duty reach to code 0 | skew step 31 to 32 | skew step 32 to 33 |
|---|---|---|---|---|---|
| tt | 48.97 % | -4.1 ps | 8.1 ps | 0.64 ps | 0.10 ps |
| ss | 53.03 % | +12.1 ps | 13.8 ps | 1.14 ps | 0.15 ps |
| ff | 48.09 % | -7.6 ps | 5.7 ps | 0.39 ps | 0.09 ps |

A fixed-seed mismatch run of the quad (six samples, 24 converters) gave a high-time sigma of 4.9 ps at tt and 9.6 ps at ss, so no corner kept its offset plus three sigma inside the duty reach.

## Cause
- The step currents were exactly binary at DC, but in a starved edge a wider step gives more than its share of charge. Each carry into a higher bit therefore moved the edge by several LSBs, and the skew step across code 32 read 0.64 ps at ss.
- The duty spread came mostly from the trip points of the input inverter and the stage after it. Shifting one gate by 10 mV at ss moved the high time by 5.0 ps (input nfet, W 2 um) and 5.4 ps (next nfet, W 4 um), because bp swung only 0.51 to 1.09 V at 3 to 4 mV/ps.

## Fix
- The step resistors scale by 1.958 a bit instead of 2. The carries now move the edge by less than 0.6 ps at every corner and stay monotonic at ff.
- The input inverters are four times larger (nfet 8 um, pfet 16 um), with 128 fF coupling and 25 kOhm self bias, so the coupling time constant stays near 3 ns. bp now swings 0.19 to 1.50 V at 8 to 11 mV/ps at ss, a 10 mV shift of either gate moves the high time by 2.4 and 1.6 ps, and the high-time sigma fell to 2.7 ps at tt and 4.7 ps at ss over the same seeds. The small nfets of the inverter chain (W 2 um) now share the rest about equally.
- The pull-up of stage f is 4.5 um instead of 5 um, which puts the code-32 duty at 48.2 %, 51.0 % and 48.6 % at tt, ss and ff.

The quad draws about 2 mA more. Runs: quadconv testbench at tt, ss and ff through `signoff sim`, the mismatch and sensitivity runs of the quad at its lane loads.

## Open
Without mismatch every corner now keeps a third of the duty reach to spare (0.50, 0.67 and 0.46 of it at tt, ss and ff). With three sigma of mismatch (8.1 ps at tt and ff, 14.0 ps at ss) the margin is -0.06, -0.44 and -0.30, so the row quad_duty_range_margin is still missed. The reach toward code 0 at ss would have to double. A duty bank of 0.45 times the conductance doubled the reach but moved the code-32 offset to +62 ps at ss and +19 ps at ff, so that was not taken.

The row is met on the drawn quad since its converters were resized and the duty bank's base device halved (0.54, 0.45 and 0.55 at tt, ss and ff, quadconv testbench on the extracted quad). The note "quad: drawn converters ran near 59 % duty at ss" gives the changes.
