# crossings: blocks that stop at the corners' crossings

## Seen
`make crossings` ran each block's shortest bench at four crossings of the specification's ranges. Its results are in the crossings note.
- With ss devices, low passives, 1.71 V and 125 C, the quad's latch pair does not divide. ical and icalb stay within 5 mV, and the quad draws 10.1 mA against 15.8 mA cold.
- With ff devices at 1.71 V and 125 C, the quad divides at 5.0 GHz but not at 5.28 GHz, and no phase toggles in the power deck. Its duty margin at code 32 is -0.041.
- With ss devices at -40 C, the Q converter stops toggling at duty code 63.
- div2 runs free at about 4.4 GHz with its input held at the common mode: 44 edges at ff, 1.71 V, 125 C, and 38 with ff devices and high passives.
- mon_tap gives no stop edge on any rise-to-fall reading with ss devices at -40 C.
- The idle monitor draws 29.2 uA with ff devices at 1.71 V and 125 C.

## Cause
- div2: each latch keeps half its tail current in the hold pair. Where that pair's loop gain is above one, the two latches ring whatever the track pair does.
- Monitor leakage: it comes from the last inverters of mon_tap's phase buffers, which pass 3.3 uA each.
- The quad and mon_tap causes were not traced beyond the figures above.

## Fix
None yet. Scratch decks of div2 showed the trade-off: a hold pair of 3 to 4 um stops the free run but loses division on the 0.35 V clock at the same crossing. Each case is listed in signoff/pending and is a row of the design review (C1 to C4).
