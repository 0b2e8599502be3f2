# quad: drawn converters ran near 59 % duty at ss

## Seen
On the first extracted quad the quadconv testbench put the code-32 duty of the four phases at 58.3 to 58.9 % at ss (duty_mid_pct 8.9), against 51.0 % on the schematic. tt and ff stayed near 50 % and 48.8 %, so the duty trim would have had to cover 35 ps between corners, and quad_duty_range_margin read -0.06, -1.90 and -0.48 at tt, ss and ff.

## Cause
- In the quad the latch outputs swing only 0.27 V with 100 to 120 ps edges at ss (0.34 V and 70 to 80 ps at tt). Driven by the recorded latch waveforms, one extracted converter gave 58.3 % at ss, and 54.0 % with a 0.45 V input with 40 ps edges. The input stage and stage c work on slow, partial swings at ss.
- The rising and falling edges of out pass through different devices of the chain, and a stage whose two edges differ in delay adds its difference to the high time. Timing every node showed that difference moving by 30 ps from tt to ss, mostly in the input stage and in stage f, whose 2 um nfet drives the 17 um of gates of stage g. At ss f fell 17 ps later than it rose, at tt 3 ps.
- The drawn cell's extra wiring on c, d, e and f was not the cause. With those capacitors cut to 40 % in the extracted netlist the high time at ss moved by 2.6 ps.

## Fix
- Stage f's nfet is 4 um instead of 2 um. On its own this brought the three corners within 6 ps of each other (high time 36, 30 and 33 ps short at tt, ss and ff).
- Stage f's pfet is 7.8 um in two fingers instead of 4.5 um, which centres the duty again. That pfet moves the ss duty about 1.6 times as much as tt's, so stage c's nfet is 2.7 um instead of 4 um. Its later fall of c shortens the high time about three times as much at ss as at tt.
- The duty bank's base device is 1.2 um instead of 2.3 um, so the duty trim reaches about twice as far. The skew bank keeps 2.3 um.

| corner | duty at code 32, before | after | duty reach down / up, before | after | quad_duty_range_margin, before | after |
|---|---|---|---|---|---|---|
| tt | 49.9 % | 49.7 % | 7.4 / 15.4 ps | 15.2 / 63.0 ps | -0.06 | 0.54 |
| ss | 58.5 % | 50.2 % | 16.5 / 36.0 ps | 27.0 / 138.9 ps | -1.90 | 0.45 |
| ff | 48.8 % | 47.8 % | 5.1 / 8.7 ps | 9.9 / 37.7 ps | -0.48 | 0.55 |

Duty is phase Q's. The quad draws 18.4 mA at tt, as before. Runs: quadconv testbench through `signoff sim` on the extracted quad, before and after (the runs after also carry div2's 11 fF of estimated clock wiring). The causes were ranked on copies of the extracted netlist with one device or capacitor changed at a time, in the same testbench, and on one extracted converter driven by the latch waveforms of an ss run.

The slower duty edge costs mismatch. One extracted converter driven by the recorded ss latch waveforms, with the kit's mismatch models and fixed seeds, gave a high-time sigma of 6.9 ps over 16 converters with the new sizes and 3.5 ps over 12 with the old ones (3.2 ps over 12 at tt with the new sizes). The reach toward code 0 at ss (27.0 ps) still covers the offset plus three of these sigmas (21.5 ps), which the old sizes did not (16.5 ps against 44.5 ps). The margin row itself takes three sigma as 14.0 ps at ss from an earlier mismatch run, so with 20.7 ps it would read 0.20 at ss.
