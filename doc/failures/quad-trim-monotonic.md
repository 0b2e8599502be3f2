# quad: trim codes not monotonic

## Seen
In tt runs of the quadconv testbench, skew code 33 gave an earlier rising edge than code 31 (skew_lsb_ps between -0.4 and -1.3 ps) while codes 0 and 63 still spanned 10 to 19 ps.

## Cause
The first trims were switched MOS capacitors on an inverter output. With the trim lines on the capacitor's source and drain, the channel charge flowed through the 1 kOhm trim drivers and the lines rippled by up to 0.2 V. With NMOS switches in series, an open step left a floating plate whose charge depended on its history. Either way a step's capacitance was not a fixed multiple of the unit.

## Fix
Each trim starves the pull-up of one inverter through a bank of PMOS switches, each behind a res_high_po step of 55 kOhm divided by its weight, in parallel with an always-on PMOS. The trim lines drive gates only, and every step adds conductance between the same two nodes, so the code is monotonic by construction.
