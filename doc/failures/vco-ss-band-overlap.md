# Band overlap under a quarter band at ss

After the range was widened, adjacent bands at ss overlapped by as little as 0.20 of a band, against 0.35 at tt. The window at 1.71 V is 0.86 V wide against 0.95 V at tt, which shortens every band, and the upper bank bits fell 2 to 4 % short of binary because their wider switches add more off-state capacitance, so the overlap alternated between 0.20 and 0.34.

The bank unit was reduced by about 10 % and the varactors widened by 8 %, and the MIM of bits 1 to 3 was made 1 %, 2.5 % and 3.5 % over binary. The overlap at ss is now 0.32 on every pair, and the gain at 5 GHz stays inside 90 MHz/V plus or minus 25 % at ss, tt and ff.
