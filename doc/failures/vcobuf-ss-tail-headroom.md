# Buffer tail current collapsed at ss

The oscillator bench at ss measured 2.8 mA in the buffer instead of 4 mA, with 0.35 V of output swing, at the bottom of the CML range. The input pair was biased near 0.62 vdd with 16 um devices, which left the tail transistor about 0.2 V at 1.71 V and 125 C, so it was in triode.

The input common mode was raised to about 0.7 vdd, the pair widened to 32 um and the tail to 540 um, and the loads cut to 95 ohm to keep the swing under 0.6 V at ff. The buffer now carries 3.8 mA with 0.45 V of swing at ss.
