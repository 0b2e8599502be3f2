.subckt mon_dly start stop code0 code1 code2 code3 code4 code5 code6 start_late stop_late vdd vss wdrive=9.3 lunit=0.15 ncoarse=56 nfixed=70
* Both lines pass four inverters. The start line's second node (late2, rising) carries the switched bank,
* so code up delays the start line. The code lines drive switch gates only, because a bank whose capacitors
* hung on the code lines gave its charge to their drivers and lost a step at the major carry.

* START PATH
xs1_n early1 start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_p early1 start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_n late2 early1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; resets the bank before the next reading
xs2_p late2 early1 vdd vdd sky130_fd_pr__pfet_01v8 w={wdrive} l=0.15 nf=2 ad={0.145*wdrive} as={0.29*wdrive} pd={wdrive+0.58} ps={2*wdrive+1.16} ; sets the step
xs3_n late3 late2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_p late3 late2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4_n start_late late3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4_p start_late late3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cw_late2 late2 vss 2f ; bank routing

* FINE BANK
* Each unit is a 0.42 um switch and a 0.42 um capacitor gated to vdd, whose channel stays inverted while
* late2 rises to the next inverter's threshold. Bit k has 2^k units.
xsw0 late2 code0 bank0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap0 bank0 vdd bank0 vss sky130_fd_pr__nfet_01v8 w=0.42 l={lunit} nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1 late2 code1 bank1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1 bank1 vdd bank1 vss sky130_fd_pr__nfet_01v8 w=0.84 l={lunit} nf=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw2 late2 code2 bank2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.1827 as=0.1827 pd=2.13 ps=2.13
xcap2 bank2 vdd bank2 vss sky130_fd_pr__nfet_01v8 w=1.68 l={lunit} nf=4 ad=0.1827 as=0.1827 pd=2.13 ps=2.13
xsw3 late2 code3 bank3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.3045 as=0.3045 pd=3.55 ps=3.55
xcap3 bank3 vdd bank3 vss sky130_fd_pr__nfet_01v8 w=3.36 l={lunit} nf=8 ad=0.3045 as=0.3045 pd=3.55 ps=3.55
xsw4 late2 code4 bank4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=0.5481 as=0.5481 pd=6.39 ps=6.39
xcap4 bank4 vdd bank4 vss sky130_fd_pr__nfet_01v8 w=6.72 l={lunit} nf=16 ad=0.5481 as=0.5481 pd=6.39 ps=6.39
xsw5 late2 code5 bank5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.0353 as=1.0353 pd=12.07 ps=12.07
xcap5 bank5 vdd bank5 vss sky130_fd_pr__nfet_01v8 w=13.44 l={lunit} nf=32 ad=1.0353 as=1.0353 pd=12.07 ps=12.07

* COARSE BIT AND FIXED PART
* The coarse bit stays inside the fine range. The fixed part sets code 0 near 63 ps at ss, so that code 0
* stays below and code 127 above a quarter interval with 20 ps of path offsets either side at every corner.
xsw6 late2 code6 bank6 vss sky130_fd_pr__nfet_01v8 w={0.42*ncoarse} l=0.15 nf={ncoarse} ad={0.0609*ncoarse} as={0.0609*ncoarse+0.0609} pd={0.71*ncoarse} ps={0.71*ncoarse+0.71}
xcap6 bank6 vdd bank6 vss sky130_fd_pr__nfet_01v8 w={0.42*ncoarse} l={lunit} nf={ncoarse} ad={0.0609*ncoarse} as={0.0609*ncoarse+0.0609} pd={0.71*ncoarse} ps={0.71*ncoarse+0.71}
xfixed late2 vdd late2 vss sky130_fd_pr__nfet_01v8 w={0.42*nfixed} l={lunit} nf={nfixed} ad={0.0609*nfixed} as={0.0609*nfixed+0.0609} pd={0.71*nfixed} ps={0.71*nfixed+0.71}

* STOP PATH
* The same inverters, and the bank's load at code 0: its switches' junctions, as one device held off.
xt1_n stop1 stop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_p stop1 stop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2_n stop2 stop1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xt2_p stop2 stop1 vdd vdd sky130_fd_pr__pfet_01v8 w={wdrive} l=0.15 nf=2 ad={0.145*wdrive} as={0.29*wdrive} pd={wdrive+0.58} ps={2*wdrive+1.16}
xt3_n stop3 stop2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3_p stop3 stop2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4_n stop_late stop3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4_p stop_late stop3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xreplica stop2 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*(63+ncoarse)} l={lunit} nf={63+ncoarse} ad={0.0609*(63+ncoarse)} as={0.0609*(63+ncoarse)+0.0609} pd={0.71*(63+ncoarse)} ps={0.71*(63+ncoarse)+0.71}
cw_stop2 stop2 vss 2f
.ends mon_dly
