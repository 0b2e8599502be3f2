.subckt div2 inp inn out ibias vdd vss

* BIAS
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA reference, unit for the tails

* LATCH PAIR
* The master is transparent while inn is high and the slave while inp is
* high, so out moves only after a rising crossing of inp - inn.
xmaster sn sp inn inp mp mn ibias vdd vss div2_latch
xslave mp mn inp inn sp sn ibias vdd vss div2_latch
cw_inp inp vss 11f ; clock lines to both latches, as in the quad's drawn copy
cw_inn inn vss 11f

* CML TO CMOS
xconv sp sn out ibias vdd vss div2_conv
.ends div2

.subckt div2_latch dp dn clkp clkn qp qn nbias vdd vss
* loads
xrp vdd qp vss sky130_fd_pr__res_high_po_1p41 l=5.4 ; 1.5 kohm, 0.45 V swing at 0.3 mA
xrn vdd qn vss sky130_fd_pr__res_high_po_1p41 l=5.4 ; matches xrp

* track and hold pairs
xdp qn dp track vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt leaves the clock pair some drain voltage
xdn qp dn track vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xdp
xhp qn qp hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; hold loop gain above 2
xhn qp qn hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xhp

* clock pair and tail
* The tail is kept at 0.3 mA because the fixed clock pair only steers fully
* at low current density. At 0.4 mA the latch stopped dividing at ss with a
* 0.35 V clock swing.
xkp track clkp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same load as the quad dummy
xkn hold clkn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same load as the quad dummy
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; 15 units, 0.3 mA

cw_qp qp vss 3f ; latch output routing
cw_qn qn vss 3f ; latch output routing
.ends div2_latch

.subckt div2_conv inp inn out nbias vdd vss
* input pair
xip left inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; steers 0.2 mA with 0.2 V input
xin right inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xip
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 10 units, 0.2 mA

* mirrors to a rail-to-rail node
* With its gates near vdd the input pair sits at the edge of triode. It only
* has to steer the tail current, which it does at every corner.
xlp left left vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide for a low source-gate drop
xln right right vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xlp
xup swing left vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 pull-up
xcp sink right vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 into the pull-down mirror
xsd sink sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small diode for speed
xdown swing sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 pull-down

* output buffer
xb1n swingb swing vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the mirror node
xb1p swingb swing vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x for equal edges
xb2n out swingb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the first TSPC stage
xb2p out swingb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x for equal edges

cw_swing swing vss 1f ; local routing
cw_out out vss 4f ; route to the TSPC divider
.ends div2_conv
