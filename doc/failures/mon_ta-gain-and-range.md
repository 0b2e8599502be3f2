# mon_ta: gain not set by the source ratio

## Seen
The first two-stage build gave a gain of 3.0 against 5.1 designed, and 4.5 whether the boost was 9 or 10 units. A stage measured alone gave 1.78, 1.53 and 1.24 for 5, 9 and 13 boost units.

## Cause
Two effects. The cut switch sat between the ramp and the boost source, so it turned off at a level that depended on each ramp's own voltage, and its delay after the later input let the earlier ramp cross the output inverter's threshold before the boost ended. More boost then only meant less range.

## Fix
The cut switch is at the boost source's source, so it turns off alike on both sides. The gate that drives it is sized for about 30 ps at tt, and the ramp capacitors (4.6 by 4.6 um and 5 by 5 um of MIM) hold the earlier ramp above the threshold until cut falls over plus and minus 25 ps at the input. The stage then gives 2.1 to 2.25 with 5 to 8 boost units, and the whole amplifier 4.7 to 4.9 within 8 %.
