# mon_vro: coincidence decided 47 ps late

## Seen
At tt, a 6 ps interval read 79 counts and the count grew by one for every 2.7 ps of interval instead of the 1.4 ps step.

## Cause
Two faults added up:
- The coincidence flops took their clock and data straight from the divider toggles, whose edges are 100 to 200 ps long, and the fast toggle carried the flops' clock inputs while the slow toggle carried their data inputs. A flop read the slow edge as first until the fast edge led it by about 47 ps.
- The conversions ran with a 20 ps largest time step. At that step the integration error moved each ring's period by a different amount from cycle to cycle, and the measured step during a conversion wandered between 1.0 and 1.9 ps. With 10 ps or less it was 1.39 ps in every cycle.

## Fix
- Each toggle output passes two inverters of 2/4 um before the flops, and dummy gates on the slow side (a 4 um nfet and a 1 um pfet on each node) stand for the difference between a flop's clock and data loads.
- The remaining offset, about 17 ps, is taken up by making the slow ring's first enable inverter weaker (1.3/2.6 um against 2/4 um on the fast side), which starts the slow ring later by about the same amount.
- The bench runs in-range conversions with a 10 ps largest step and the saturating ones with 20 ps.

At tt without mismatch, 6, 12.5, 25 and 50 ps then read 6, 13, 25 and 47 counts with a 1.18 ps step.
