# quad: skew step across code 32 grew on the drawn cell

## Seen
On the first extracted quad quad_skew_lsb read 0.449, 0.919 and 0.322 ps at tt, ss and ff (schematic 0.187, 0.363 and 0.097). One extracted converter showed the step from code 31 to 32 at 0.77 ps at tt and 1.38 ps at ss, while the step from 32 to 33 was 0.12 and 0.10 ps.

## Cause
The carry into bit 5 swaps bit 5's step for bits 0 to 4. The scaling by 1.958 a bit was set on the schematic. On the extracted bank bit 5 gave more pull-up during an edge than bits 0 to 4 together, by about 5 LSB at tt and 13 LSB at ss, so code 32 was much slower than code 31. The heavier chain nodes of the drawn cell are part of it. With their wiring cut to 40 % in the netlist the step at ss fell from 1.38 to 0.94 ps.

## Fix
Bit 5's resistor is 1.2 um instead of 0.985 um. At 1.25 um the step from 31 to 32 was -0.08 ps at both tt and ss, which bracketed the choice. The duty bank, with its weaker base device, uses 1.15 um, because 1.2 um left its carry flat (duty step at code 32 of 0.006 ps at tt).

quad_skew_lsb now reads 0.103, 0.177 and 0.082 ps at tt, ss and ff, and skew code 0 to 63 still moves the rising edge by 13.1, 19.9 and 9.2 ps. Runs: quadconv testbench through `signoff sim` on the extracted quad, and one extracted converter with codes 31, 32 and 33 at tt and ss.
