# mon_dly: lost step at the major carry

## Seen
In the first tt run of the rebuilt delay, code 31 gave 109.41 ps and code 32 gave 109.27 ps, so the delay fell where it should have grown by one step.

## Cause
The bank was made of pfet capacitors whose sources and drains were the code lines themselves. The charge that late2's edge pushed through each capacitor flowed into the code line's driver (1 kOhm in the bench), so the line moved with late2 and the larger bits lost part of their capacitance. Bit 5 lost more than one step.

## Fix
Each unit is now a 0.42 um nfet switch, gated by the code line, in series with a 0.42 um nfet capacitor gated to vdd. The code lines drive switch gates only. The same tt run then grew by 0.85 ps a code with no reversal.
