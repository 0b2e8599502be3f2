.subckt coil p n ct vss
* The coil stays a lumped model outside every drawn cell, which is why ideal L, R and C
* are used here and nowhere else.

* WINDINGS
lhalfp p tapp {0.5n*lcoil_scale} ; 1.0 nH across p and n
rhalfp tapp ct 1.428 tc1=3.5e-3 ; Q 11 at 5 GHz and 27 C, top metal tc1
lhalfn n tapn {0.5n*lcoil_scale}
rhalfn tapn ct 1.428 tc1=3.5e-3

* SUBSTRATE
csubp p vss 40f ; estimate for a 1 nH top-metal coil
csubn n vss 40f
.ends coil
