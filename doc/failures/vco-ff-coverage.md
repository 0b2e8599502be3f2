# Band range missed 4.95 GHz at ff

The first corner runs of the oscillator bench, with a range of 4.67 to 5.41 GHz at tt, put band 15 at ff no lower than 5.02 GHz, so 4.95 GHz was not covered. The corners move the tank by about 7 % each way (MIM 11.5 %, coil 3 % and the device capacitance together), more than the 5 % that the range had been sized for.

The range was widened to about 4.60 to 5.43 GHz at tt, with the bank step and the varactor range scaled together to keep the overlap. Band 15 at ff now starts near 4.9 GHz and band 0 at ss ends above 5.1 GHz.
