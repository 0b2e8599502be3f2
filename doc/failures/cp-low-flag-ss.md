# cp: vc_low stayed low at ss

In the first ss run of the cp testbench, vc_low read 0 with vctrl held at 0.35 V. At tt and ff it read 1.

The first stage of the low comparator has PMOS inputs, so its output can rise only to about 0.86 V at ss. The second stage was a 1/1 NMOS, and at that gate voltage it could not sink the 10 uA load, so the flag never switched. The second-stage NMOS is now 4/1. The flags read correctly at tt, ss and ff.
