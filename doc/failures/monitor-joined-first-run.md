# monitor: first joined run of the rebuilt cells

## Seen
The monitor bench joined mon_tap, mon_dly, mon_ta and mon_vro as they stood at 10:00 UTC on 2026-12-21 and ran at tt (`signoff sim signoff/proquad.toml monitor --corner tt -j 1`). The offset null ended at trim code 32 (33 at the first guess), the delay was centred at code 52, and both over-range cases saturated at 127 with over and the arbiter's sign. Idle current was 0.048 uA with no output between the rails. Three of 24 conversions missed, so the LSB and every reading figure were left out:
- In both gain conversions at delay code 63, count0 fell to 0 V with the last count and then rose to 0.76 and 0.92 V within 0.6 ns after done, as if its node had been left floating.
- In rf0 at chop 1, the counter's carry still moved count4 0.42 ns after done.

The conversions that did end showed two front-end offsets:
- Every rise-to-fall reading met the amplifier 13 to 21 ps earlier than a rise-to-rise reading of the same lanes' interval, so they counted 53 to 81 in place of about 10. K3 allows 1 ps for the part shared by all four phases.
- rr0 met the amplifier with 1.8 ps at chop 0 and 6.3 ps at chop 1 for the same 102.2 ps interval. The chop averages this, but it uses 18 counts of the range in one state.

The four cells held 802 devices against about 450.

## Cause
The front end's falling-edge path is faster than its rising one, and the digitizer's done comes before its counter has settled, with one count node that does not hold its level.

## Fix
Not fixed yet. The front end and the digitizer were still being rebuilt when this run was made. The bench now waits 1.5 ns after done before it reads the count, which covers a carry through all seven bits at ss and is still well inside the logic's first read of the count, a ctl_clk cycle after done.
