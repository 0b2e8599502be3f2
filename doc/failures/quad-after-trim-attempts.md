# quad: spacing and duty after trim, three attempts

The rows spacing_after_trim and duty_after_trim take the worst of the quad bench's 8 fixed-seed mismatch samples at
each corner, after spacing_cal has trimmed the drawn quad on that sample's monitor readings. Three builds have missed
them.

| attempt | design | spacing after trim, worst sample tt / ss / ff | duty after trim tt / ss / ff | run |
|---|---|---|---|---|
| 1 | first drawn quad, converters as on the schematic, mon_tap selection gates straight on the phases | 15.2 / 23.4 / 12.6 ps | 6.6 / 18.4 / 3.7 % (ss 7 of 8 samples) | quad bench while designing, 20:36 to 20:56 UTC |
| 2 | converters retuned for duty at ss and the skew carry | 22.9 / none / 13.5 ps | 8.7 / none / 5.8 % (tt 7 of 8 samples, ss none: a converter stopped toggling at duty code 63 in six samples) | quad bench while designing, 20:59 to 21:12 UTC |
| 3 | attempt 2 with mon_tap's per-phase buffers, so the quad's four outputs carry equal loads whatever the selection, and the quad biased at 22.5 uA | 14.1 ps at tt (2.7 to 14.1 over 8 samples, from 2.2 to 6.8 before trim) | 6.2 % at tt (3.1 to 6.2, from 0.6 to 1.3 before trim) | clean-clone CI run of 2026-12-20 22:50 UTC, which runs the mismatch samples at tt alone |

The causes found so far, each open:
- mon_ta's offset under mismatch is -60 to +59 ps at its output at tt and -94 to +115 ps at ss (8 samples), against a
  vernier window of about -20 to +80 ps, so a third to all of the readings end over range, the chop no longer cancels
  the offset, and the trims run to their rails with cal_fail set. Larger sources at fixed current were tried and did
  not hold the gain and latency together (mon_ta offset note).
- mon_tap's stop-less-start delay differs across the eight selections by 16 to 41 ps at tt, where M1 asks for 0.3 ps.
- In 3 of 8 samples at every corner the vernier's fast ring is slower than its slow ring, so those conversions never
  end (mon_vro ring note).

In attempt 3 the quad before trim is far closer to the rows than after it: the calibration follows readings that
are wrong by more than the errors it trims. ss and ff were not run with the samples in that attempt
(`make bench BLOCK=quad SEEDS=mc CORNER=ss` runs them).

The next build needs an amplifier whose offset is trimmed or chopped ahead of any saturation, and a vernier step of
four sigma of ring mismatch. Until then the figures come from a monitor that cannot read the quad's errors.
