# cp: up and dn currents apart at the window edges

The first cut used 1 um current sources at 0.2 V overdrive. In the cp testbench at tt, up and dn currents differed by 5 % at vdd/2 and by 11.4 % at vdd - 0.45 V.

There were two causes:
- At the top of the window, the PMOS source and its switch had too little headroom.
- The PMOS copy that feeds the NMOS reference diode sat at 1.1 V source-drain, while the PMOS reference sat at 0.65 V.

The sources and mirrors are now 2 um long at 0.15 V overdrive, and the switches are twice as wide. A wide lvt NMOS diode above the NMOS reference now holds the PMOS copy near the reference's source-drain voltage. The worst mismatch over the window at tt is now 4.5 % (at 0.40 V), and 0.6 % at vdd/2.
