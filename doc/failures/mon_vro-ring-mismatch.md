# mon_vro: fast ring slower than the slow ring under mismatch, open

## Seen
The quad bench measures each mismatch sample's own ring periods. Over its eight fixed-seed samples the fast ring was the slower one in three samples at tt (step -2.7 to -0.6 ps) and in three at ff, so in those samples the fast ring never caught up and every reading ran down to zero with over raised.

## Cause
The rings were built of 2/4 um devices at 0.2 um. Run alone with the kit's mismatch at seeds 1 to 8 and measured as the quad bench measures its rings, they gave steps from -2.46 to 2.88 ps at tt (sigma 1.55 ps) and from -1.83 to 2.33 ps at ff, against a designed step near 1.1 ps. The plan asks for a step of at least four sigma of the two rings' period mismatch, and 127 steps must still fit in half a slow period, so the rings' relative period mismatch must stay near 0.1 % at one sigma.

## Tried
With ring devices of 64/128 um, 32 times the area at the same length, the period stays near 280 ps at tt. The first inverter on each input stayed at 2/4 um, so the amplifier's load was unchanged, and the second was of ring size.

At this size the step no longer follows the node 1 gate loads alone. The start side's carry loads also make the fast ring faster: with them at 10 um and 320 um the step was 0.96 ps at tt and the lead 90 ps, which put a zero time difference near count 33. With the carry loads at 6 um and 192 um and the node 1 loads 1.3 um apart it sits near count 66.

The same eight seeds then gave:

| corner | step (ps) | sigma (ps) | lead (ps) | slow period (ps) |
|---|---|---|---|---|
| tt | 0.43 to 1.33 | 0.25 | 43 to 68 | 280 |
| ss | 0.39 to 1.42 | 0.29 | 52 to 88 | 345 |
| ff | 0.45 to 1.14 | 0.19 | 35 to 53 | 221 |

The step is positive in every sample. Its mean is 3.8 sigma at tt, 3.5 at ss and 4.4 at ff, so four sigma is met at ff only, and 127 mean steps fit in half a slow period at every corner (107 ps against 111 ps at ff). The sample with the largest step still exceeds half a period at every corner, so its lowest counts can wrap in the coincidence detector.

This build is not in place. A tt run of the monitor bench with it missed 10 conversions (count0 between logic levels at the end), against 3 for the build with 10 um carry loads, though mon_tap had also changed between the two runs, so the larger rings need the counter's timing checked before they go in.

## Now
The rebuilt mon_vro's rings are 112/224 um at 0.25 um (mon_vro-ring-size gives the sizing and the fixed-seed figures).
