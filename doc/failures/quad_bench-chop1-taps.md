# quad bench: chop-1 tap delays read while the trims moved

## Seen
The first schedule for the rebuilt front end took each selection's chop-1 reading inside its group's code window,
to keep the quad run short. At tt (mismatch samples 1 to 4) the rise-to-fall stop taps of the chop-1 readings
spread from 389 to 405 ps across the four duty windows, against 418 to 425 ps for the chop-0 readings at code 32,
and one reading in sample 4 gave a start tap of 488 ps. The composed rise-to-fall path offsets then differed by up
to 14 ps between the two chop states of one selection.

## Cause
A tap delay was measured against the phase edge that its line took, which removes where the edge lies but not what
it looks like. The duty and skew codes change the converters' output edges, and the preamplifiers' delay follows
the edge's shape.

## Fix
Every reading now takes edges at code 32. The chop-0 reading comes ahead of its group's code window, whose codes
reach the lanes after the last edge that the reading can take, and the chop-1 readings have groups of their own
from 3 ns, after the converters' inputs have settled. The quad run is 39.9 ns long at tt instead of 35.1 ns.
