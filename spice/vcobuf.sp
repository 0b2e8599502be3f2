.subckt vcobuf inp inn outp outn ibias vdd vss

* BIAS
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 20 uA diode
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=540 l=0.5 nf=36 ad=78.3 as=82.65 pd=550.4 ps=581 ; 180x, 4.1 mA at tt

* INPUT COUPLING
* The pair is AC-coupled and biased near 0.7 vdd to keep the tail in saturation at ss,
* where the tank's own common mode would leave it under 0.2 V.
xrtop vdd vbias vss sky130_fd_pr__res_high_po_0p35 l=21
xrbottom vbias vss vss sky130_fd_pr__res_high_po_0p35 l=50
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF
xccp inp gatep sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 ; 150 fF, 70 % of the tank swing at the gate
xccn inn gaten sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xrgp vbias gatep vss sky130_fd_pr__res_high_po_0p35 l=20 ; 21k, under 1 % of the tank loss
xrgn vbias gaten vss sky130_fd_pr__res_high_po_0p35 l=20

* PAIR
xmp outn gatep tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; full switching at 0.5 V differential
xmn outp gaten tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* LOADS
xrlp vdd outp vss sky130_fd_pr__res_high_po_5p73 l=0.4 ; 95 ohm, 0.4 V static plus edge overshoot
xrln vdd outn vss sky130_fd_pr__res_high_po_5p73 l=0.4

* WIRING
cw_outp outp vss 10f ; drain and resistor routing
cw_outn outn vss 10f
.ends vcobuf
