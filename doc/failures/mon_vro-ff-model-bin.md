# mon_vro: model error at ff

## Seen
The first ff run stopped with "u0 at current temperature is not positive" for the ring enable drivers.

## Cause
An nfet_01v8 of 6 um in two fingers at 0.15 um falls in a model bin whose mobility turns negative at -40 C with the ff parameters.

## Fix
The enable drivers are single-finger devices (6 um and 12 um). The ring devices (four fingers of 28 and 56 um at 0.25 um) were checked at ss and ff on their own.
