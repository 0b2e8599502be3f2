# mon_vro: OR and AND gates as the crossing switch compressed small intervals

## Seen
At tt, a 6 ps interval at mon_vro's input reached the rings as about 1 ps, while 50 ps reached them as 46 ps, so counts near zero were compressed by about three.

## Cause
The slow ring was started by a NAND2 of the two edge nodes and the fast ring by a NOR2. When the two inputs fall within a few tens of picoseconds of each other, both of the NAND's pull-ups help the first edge and the NOR's series node is still charging for the second, so the gates' delays depend on the interval they are meant to pass.

## Fix
Both edges pass a delay of about 300 ps (three inverters of 2/4 um at 0.4 um) and then a crossing switch of pass gates set by the arbiter, so each edge reaches its ring through a path that the other edge does not touch. The arbiter's NOR2 pair was made faster (2/4 um at 0.15 um) so that it settles before the delayed edges arrive down to intervals of about 1 ps. At tt the interval at the switch's outputs was then 0.7, 6.5, 22.9 and 54.5 ps for 1.2, 6, 20 and 50 ps at mon_vro's input.
