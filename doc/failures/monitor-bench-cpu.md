# monitor bench: CPU over the 7 minutes a corner

## Seen
The rebuilt monitor bench took 1520 CPU s at tt (`signoff sim signoff/proquad.toml monitor --corner tt -j 1`) on the monitor cells as they stood at 10:00 UTC on 2026-12-21, against about 420 s. The machine ran other simulations at the same time, and ngspice took 19.9 ms a time point for the 802 devices of the four cells.

| part | time points | CPU s |
|---|---|---|
| setup run (idle, trim ends, delay probes, rings) and two trim steps | 5137 | 132 |
| 8 rise-to-rise conversions | 9744 | 194 |
| 8 rise-to-fall conversions | 32681 | 649 |
| 4 gain conversions | 8268 | 164 |
| 2 over-range conversions | 14064 | 279 |
| 2 equal-duty conversions | 5019 | 100 |

At ss the bench ran into the bench's 30-minute limit with 23 of its 24 conversions done, after about 1700 CPU s. Its rings ran at 388 ps and its over-range conversions took 51.8 ns.

## Cause
Every time point costs about 25 us a device, and the step is held at 50 points a slow-ring cycle (314 ps at tt) from the first phase edge to the end of each conversion. A conversion costs about 370 points up to the amplified edges, about 270 more for the digitizer's own delay and the wait after done, and 50 a count. The rise-to-fall readings came out at 53 to 81 counts in place of about 10, because the front end read every falling edge about 17 ps early, and each over-range conversion runs 127 slow cycles (41.7 ns).

## Fix
Not fixed yet. With rise-to-fall and equal-duty readings of about 10 counts the same run would take about 1000 s, and at the planned 450 devices about 560 s. The two over-range conversions alone need about 14000 points at 50 points a ring cycle. Meeting 7 minutes needs fewer devices, a digitizer that starts counting sooner, or fewer points a ring cycle for the two saturating conversions, whose count only has to reach full scale.
