# pfd: reset pulse lost in the output drivers

With minimum-length reset inverters, the pulse that reaches up and dn in the pfd bench at tt was about 100 ps wide. With fb 1.5 ns late, dnb never crossed mid-supply, and up reached only 1.73 V in the early case. When the first driver stage was then made smaller to shorten the pulse, up and dn stopped switching altogether in the lock case.

Two things caused this. The driver chain was too slow to pass a pulse of three gate delays, and the cross-coupled pair that aligns up with upb held its nodes against the weakened first stage.

We made the first driver stage and the NAND3 stronger and gave the alignment pair 0.3 um channels, so it only trims the crossing. The pulse that closes one side while the other is already on is the shortest, and it is now about 150 ps and full swing at tt (110 ps at ff). The NAND4 now takes the two arm inputs, which arrive last, side by side at the foot of its stack, so the up and dn pulses come out within a few picoseconds of each other. With one arm input at the top and the other third, the dn side was 27 ps wider.

The figures above were read with 10 fF on each output. The pfd bench now loads the outputs with the pump itself, and the up half now takes a later reset on purpose (the note on the pfd's static phase offset), so the up pulse is about 30 ps wider than the dn pulse. The shortest pulse is the dn pulse, 157 ps at tt, 113 ps at ff and 221 ps at ss.
