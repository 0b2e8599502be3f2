# mon_tap: lane load drifted for 2 ns after en fell

## Seen
After en fell in the front-end bench, the lanes' rising delays drifted by 8.6 ps over about 2.5 ns, at a different pace on each phase, and the first idle timing read 0.9 ps of load change between phases without mismatch.

## Cause
en reached the 200 um of divider and chain switches through a 0.5/1 um inverter, so the switches opened over 1.5 ns. Each pair's common source was then left floating at whatever level its phase had last set.

## Fix
A 4/8 um inverter drives the switches, and a 4 um pfet pulls each pair's common source to vdd with en low, which holds both devices off. The lanes settle within 1.2 ns of en falling, and the same run without mismatch reads 0.01 ps.
