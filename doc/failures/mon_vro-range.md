# mon_vro: readings beyond half a slow period

## Seen
In tt runs of the monitor, conversions whose rings started more than about 100 ps apart ended at once with a count near 125, and conversions near zero sometimes counted at half rate.

## Cause
The fast edge samples the slow ring, which tells leading from lagging only within half a slow period. A 1.9 ps step and a lead of 122 ps put 127 steps (about 240 ps) far outside it.

## Fix
The vernier step is about 1.1 ps and the lead about 70 ps at tt, so 127 steps fit inside the half period of about 155 ps. The ring's first cycle after start is short, which the lead takes into account. The LSB at the amplifier's input is then about 0.24 ps and full scale about plus or minus 15 ps, so plus and minus 40 ps saturate.

## Now
The rebuilt mon_vro's coincidence detector compares the two rings' edge counts, which tells lead from lag over a whole slow period, and has no lead (mon_vro-coincidence-offset).
