# div2: lost count at ss on the drawn quad's outputs

## Seen
In the clean-clone CI run of 2026-12-20 at 21:59 UTC, the loop, loop10 and model benches stopped at ss, where the
divider walk found two rising edges of div1250 in one of its periods. In the oscillator chain at ss (vctrl 0.45 V,
band 0) div1250's rising edges came 1194 and 416 ps apart in turn, with runt pulses down to 0.9 V, where 805 ps was
due. The quad's `ical` swung only 0.26 V (1.35 to 1.62 V).

## Cause
The drawn quad carries about 78 fF of wiring on `ical` and `icalb` and 87 fF on `qcal` and `qcalb`, where the
schematic estimated 10 fF, and div2 now carries 11 fF of estimated wiring on each input. At ss the latch pair's
outputs no longer settle in a half period at 2.5 mA, and div2's clock pair does not steer fully on 0.26 V.

## Fix
The bias cell gives the quad 22.5 uA in place of 20 uA, so the latch tails carry 2.8 mA. In the same deck at ss,
div1250 then came every 804 to 808 ps with `ical` swinging 0.30 V. At 25 uA div2 counted as well, but a converter
stopped toggling at duty code 63 in the quadconv bench at ss, so 22.5 uA was kept. Removing div2's 11 fF at 20 uA
also let it count, but that estimate follows the drawn copy's wiring and stays.
