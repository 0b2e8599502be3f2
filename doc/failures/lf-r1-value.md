# lf: R1 read 12 % high

R1 was drawn as res_high_po_0p35 with l = 16 um, sized from 325 Ohm/sq alone. A DC check of that geometry at tt, outside the cp testbench, read 16.9 kOhm against 15 kOhm.

The kit's model adds a head resistance of about 1 kOhm and takes width off narrow resistors, so a 0.35 um strip comes to about 1 kOhm per um of length. With l = 14.1 um, the cp testbench reads R1 = 14.99 kOhm at tt. C1 and C2 read 39.1 pF and 1.61 pF at tt, which matches their intended values, so they were left as they were.
