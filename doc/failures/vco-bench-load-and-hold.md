# vco: oscillator bench read a lighter, ideally biased oscillator before it settled

The oscillator bench loaded vcobuf with 40 fF a side in place of the quad and fed every block ideal 20 uA bias. The whole IP then ran 11.7, 11.9 and 13.6 MHz slower in place at tt, ss and ff than the bench and the settling run's fit said. The settling run locked at 0.960 V at tt, where the whole IP needed 1.093 V. The bench also held each vctrl level for 6 ns and read 7.6 to 10.5 MHz below held runs of the same circuit.

Three effects were found while fixing it:
- After start-up the oscillator settles over about 20 ns, with a time constant near 4.6 ns, from about 9 MHz fast at 1 ns. The varactor gates and vcobuf's input bias drift with it, but initial conditions on them did not shorten it, so the bench holds instead.
- A vctrl step moves the varactor gates through the well and lets them back through their 10 kohm resistors. After a step across the window the reading was still 4 MHz short 5 ns later.
- A bank bit that turns off leaves its plates to the weak pull-ups (band 15 to band 0 read 30 MHz short 2 ns after the change). A large bit that turns on must first pull its parked plates down through small devices, and band 2 to band 6 read halfway 2 ns after the change. Only bit 0 settles at once.

The bench now runs the IP's own chain, with vco, coil and vcobuf loaded by the quad, div2 and tspc8 and the lane loads, all biased from the bias cell. It reads both ends of the vctrl window on every band, as one transient for each pair of bands that differ in bit 0 and for each level. The first band of a pair is held 12 ns and the second 2 ns after bit 0 turns on, and each is read over its last 1.5 ns. Band 0 at the top of the window is also held 30 ns, and settle_error_mhz is the table's reading minus that one.

The loop benches use the same chain and holds for the band table and the fit. The ten-cycle run holds its fit 22 ns at the whole IP's step, like the in-place settling. At 50 points a cycle the chain reads 0.1 % slow (see the design review's R9). That alone moves the lock point at tt from 1.041 V (settling run's fit, 100 points a cycle) to 1.087 V (ten-cycle run in place, 50 points a cycle).

In `signoff sim ... vco`, the table's reading of band 0 at the top of the window was 0.91, 1.36 and 0.20 MHz above the 30 ns held run at tt, ss and ff, against 7.6 to 10.5 MHz before.
