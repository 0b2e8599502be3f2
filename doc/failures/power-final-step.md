# power: time step too small on the last step

## Seen
With the supply averaged over one reference period from 4 ns, the power deck at tt stopped at its final time with "Timestep too small" and a step of 5e-24 s. A stop at 10.4 ns named xip.xtap.ib_stage2 and a stop at 10.5 ns named a source node of the pump's mirror, and both runs failed at exactly the stop time. The same deck had run through with a stop at 20 ns.

## Cause
The solver reached a time a few rounding units short of the stop time and could not take the last step, as in the note on loop10's time step at a reference edge. The circuit is unlikely to be at fault, because two unrelated nodes were named and the failure moved with the stop time. Why 20 ns ran through was not traced.

## Fix
The transient stops at 10.41 ns, 10 ps after the averaging window ends, and runs through at tt (supply_mw 54.21, `signoff sim signoff/proquad.toml power --corner tt`).
