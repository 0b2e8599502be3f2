# proquad: no fb output for the logic

## Seen
The datasheet's port table is built from the analog top's subcircuit and the logic's module. proquad_ctl takes fb, the oscillator divided by 32, for its band search, fb count and lock detection, but the subcircuit proquad had no such port. Every bench drove the logic from the loop model or held the band, so no run had shown it.

## Cause
pll_top used fb inside, between tspc8 and the pfd, and the top level was written from the plan's port list, which names the logic's inputs only on the logic's side.

## Fix
pll_top brings fb out through two inverters (0.42/0.84 um, then 1/2 um), so the pfd's input gains about 2 fF whatever the logic's wiring. It is the port fb of proquad, with 20 fF of estimated route, and the benches load it with 5 fF for the logic's input. In a run of the power deck with fb saved at tt, it followed pll_top's fb by 150 ps, rail to rail. Power was 54.19 mW at tt (`signoff sim signoff/proquad.toml power --corner tt`), and loop10 at ss still gave 32 edges in every period with a correction share of 0.54. Both figures held in the release run of commit fc1eea0.
