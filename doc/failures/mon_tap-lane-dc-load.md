# mon_tap: the input dividers load the lanes while the monitor runs

## Seen
In the front-end bench at tt, each lane's rising edge is 8.6 ps earlier with en high than with en low and its falling edge 3.5 ps later, equally on the four phases (the row on the difference between phases holds at 0.03 to 0.13 ps).

## Cause
With en high each lane sees 2 kOhm to vdd through its input divider, so up to 0.9 mA flows into the converter's output stage while the lane is low. That lifts the low level and helps every rising edge. With en low the divider switch is open and the lane sees only a gate.

## Fix
Attempt 2 loads each lane through 30 kOhm with en high (at most 60 uA into a low lane) and through the same capacitors with en low. Over the fixed-seed samples every lane's delay moves by 0.19 ps between en high and low at tt, 0.19 to 0.20 ps at ss, and the row on the difference between phases reads 0.020 to 0.054 ps over tt, ss, ff and ss at -40 C.
