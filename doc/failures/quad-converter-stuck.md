# quad: converter outputs stopped toggling

## Seen
In the tt run of the quadconv testbench the latch pair divided, but i stayed high after about 4 ns and every edge measurement failed.

## Cause
The input inverter was AC coupled and biased from a shared replica inverter. Once the input stage moved to low-Vt devices, its output centred on its own trip point while the next stage, of standard-Vt devices, had a different one. The partial swing never crossed the second threshold.

## Fix
Each input inverter is biased through 100 kOhm from its own output, and the second stage uses the same low-Vt devices and ratio. The replica was removed.
