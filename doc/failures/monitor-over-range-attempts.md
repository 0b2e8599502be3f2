# monitor: over-range at plus and minus 40 ps, three attempts

The rows monitor_over_range_high and monitor_over_range_low ask that a +40 ps spacing error saturate the count high
with over raised, and a -40 ps error saturate it at zero with over raised. Three builds of the monitor have missed
them.

| attempt | monitor | over_pos tt / ss / ff | over_neg tt / ss / ff | run |
|---|---|---|---|---|
| 1 | first cut: slow comparator taps, chop after the taps, NOR-delay amplifier, 6-bit vernier | 0 / none / 0 | 0 / none / 1 | CI run of 2026-12-20 11:51 UTC |
| 2 | rebuilt to the monitor requirements: shared comparators, chop at the amplifier's input, dual-slope amplifier, 7-bit saturating vernier | 0 / none / none | 0 / none / none | monitor bench outside signoff while designing (the bench stopped on a count between the rails at tt and ss, and at ff no edge was detected) |
| 3 | attempt 2 with the idle current stopped and missed conversions counted | 0 / 0 / 0 | 0 / 1 / 0 | CI run of 2026-12-20 16:50 UTC |

The causes found so far, each open:
- At chop 1 a +40 ps input reads 111 to 124 with over low, and small positive inputs (+6 to +67 ps at the
  digitizer) often end within 0.5 ns with over at count 126 or 127.
- A negative input wraps in mon_vro's coincidence detector, which tells leading from lagging only within half a
  slow-ring period.

The next build needs a sign decided by an arbiter ahead of the vernier, so that the vernier measures magnitude only
and its detector never sees a lagging edge.
