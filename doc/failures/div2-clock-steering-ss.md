# div2 barely divides at ss with a 0.5 mA tail

## Seen

The first cut of div2 ran each latch at 0.5 mA with 900 ohm loads. In a transient of div2 into tspc8 at ss (1.71 V, 125 C) with the testbench clock (2.5 GHz sine, 0.45 V swing behind 50 ohm), the latch outputs swung only about 0.27 V differential, and the slave output crossed about 220 ps after the clock edge, which is half an input period. The chain still gave fb at 156.25 MHz, but with no margin. With the tail cut to 0.4 mA and 1.125 kohm loads, the divider lost count at ss with a 0.35 V clock swing (out period 680 ps instead of 800 ps).

## Cause

The clock pair is fixed at nfet_01v8 W=3 L=0.15 so that the quad sees the same load on both of its sides. At 0.4 to 0.5 mA its overdrive at ss is about 0.5 V, more than a 0.35 to 0.45 V CML swing can steer. The hold pair kept a large share of the tail current in the track phase and fought the track pair.

## Fix

The tail was set to 0.3 mA (15 units of the bias diode) and the loads to 1.5 kohm (res_high_po, 1.41 um by 5.4 um), which keeps the 0.45 V swing. div2 now divides at tt, ss and ff with clock swings of 0.35 and 0.6 V, and up to 6.5 GHz at ss in the divider testbench.
