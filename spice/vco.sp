.subckt vco outp outn ct vctrl band0 band1 band2 band3 en ibias vdd vss

* BIAS
* The small pfet diode needs 1.5 V of gate drive, which leaves the 5x mirror in triode at 86 uA,
* so the 71x source gives 5.8 mA at tt and not the 7.1 mA of the ratios.
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA diode
xmmirror mirror ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; 5x, 86 uA at tt
xmenable pgate en mirror vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; en low opens the mirror
xmpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 86 uA at tt
xmpoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; en low turns the source off
xmsource ct pgate vdd vdd sky130_fd_pr__pfet_01v8 w=284 l=0.5 nf=18 ad=41.18 as=45.76 pd=289.2 ps=321.4 ; 71x, 5.8 mA at tt, 0.5 um for output resistance
xcct ct vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; 1 pF, bypasses 2f0 and source noise

* CORE
xmcorep outp outn vss vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7 ; gm 26 mS at ss 125 C, start-up margin 2.3 on band 15
xmcoren outn outp vss vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7

* FIXED TANK CAPACITANCE
* Two halves with their bottom plates on opposite sides, so the plate parasitic loads both
* tank nodes alike.
xcfixedp outp outn sky130_fd_pr__cap_mim_m3_1 w=11.21 l=11.21 ; 520 fF in all, band 0 spans 5.35 to 5.49 GHz at tt
xcfixedn outn outp sky130_fd_pr__cap_mim_m3_1 w=11.21 l=11.21

* SWITCHED BANK
* Each bit is a MIM pair with a differential switch between the bottom plates. Small
* pull-downs hold the plates at vss when the bit is on, and weak pull-ups park them at
* vdd when it is off, which reverse-biases the switch junctions and lowers the off
* capacitance. Bits 1 to 3 are 1 %, 2.5 % and 3.5 % over binary because their wider
* switches add more off-state capacitance.
xcb0p outp b0p sky130_fd_pr__cap_mim_m3_1 w=5.04 l=5.04 ; 55 fF, about 59 MHz a step at 5 GHz
xcb0n outn b0n sky130_fd_pr__cap_mim_m3_1 w=5.04 l=5.04
xmb0 b0p band0 b0n vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.15 nf=2 ad=1.769 as=3.538 pd=12.78 ps=25.56 ; on-resistance scaled with the MIM, branch Q about 20
xmb0dp b0p band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC paths only
xmb0dn b0n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0up b0p band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0un b0n band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xcb1p outp b1p sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
xcb1n outn b1n sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
xmb1 b1p band1 b1n vss sky130_fd_pr__nfet_01v8 w=24.4 l=0.15 nf=4 ad=3.538 as=5.307 pd=25.56 ps=38.34
xmb1dp b1p band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1dn b1n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1up b1p band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1un b1n band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xcb2p outp b2p sky130_fd_pr__cap_mim_m3_1 w=10.18 l=10.18
xcb2n outn b2n sky130_fd_pr__cap_mim_m3_1 w=10.18 l=10.18
xmb2 b2p band2 b2n vss sky130_fd_pr__nfet_01v8 w=48.8 l=0.15 nf=8 ad=7.076 as=8.845 pd=51.12 ps=63.9
xmb2dp b2p band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2dn b2n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2up b2p band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2un b2n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xcb3p outp b3p sky130_fd_pr__cap_mim_m3_1 w=14.48 l=14.48
xcb3n outn b3n sky130_fd_pr__cap_mim_m3_1 w=14.48 l=14.48
xmb3 b3p band3 b3n vss sky130_fd_pr__nfet_01v8 w=97.6 l=0.15 nf=16 ad=14.15 as=15.92 pd=102.2 ps=115
xmb3dp b3p band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3dn b3n band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3up b3p band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3un b3n band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VARACTOR LADDER
* The held band's frequency rises with temperature at a fixed vctrl, so the taps must rise
* with it. The lower half is p-well in deep n-well (tc1 3.5e-3/K) and the upper half
* 2 kohm/sq poly, whose kit model carries no temperature coefficient in ngspice. From
* -40 to 125 C the taps rise 0.15, 0.25 and 0.11 V at tt. Each deep n-well sits at the
* upper end of its own p-well. Tied to vdd, the kit's voltage-dependent model made every
* homotopy of the chain's DC operating point fail at tt, which doubled the bench's CPU.
xrl0 vss tap1 tap1 sky130_fd_pr__res_iso_pw l=3.72 w=2.65 ; taps at 0.33, 0.56 and 0.81 of vdd at 27 C, 100 uA at tt
xrl1 tap1 tap2 tap2 sky130_fd_pr__res_iso_pw l=2.30 w=2.65
xrl2 tap2 tap3 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.44
xrl3 tap3 vdd vss sky130_fd_pr__res_xhigh_po_0p69 l=1.12

* VARACTORS
* Source and drain sit at vss and the n-well at vctrl, so each gate moves between
* accumulation and depletion only. With source and drain on vctrl the channel inverts
* at the top of the window and the gain falls, then reverses.
xcv1p outp g1p sky130_fd_pr__cap_mim_m3_1 w=9.72 l=9.72 ; 196 fF coupling, 2x the varactor in accumulation
xcv1n outn g1n sky130_fd_pr__cap_mim_m3_1 w=9.72 l=9.72
xrv1p tap1 g1p vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10k, 2.5 ns gate settling for a few percent of tank loss
xrv1n tap1 g1n vss sky130_fd_pr__res_high_po_0p35 l=9.09
xmv1p vss g1p vss vctrl sky130_fd_pr__pfet_01v8 w=23.81 l=0.5 nf=2 ad=3.452 as=6.905 pd=24.39 ps=48.78 ; three taps give about 105 MHz/V at 5 GHz at tt
xmv1n vss g1n vss vctrl sky130_fd_pr__pfet_01v8 w=23.81 l=0.5 nf=2 ad=3.452 as=6.905 pd=24.39 ps=48.78

xcv2p outp g2p sky130_fd_pr__cap_mim_m3_1 w=9.72 l=9.72
xcv2n outn g2n sky130_fd_pr__cap_mim_m3_1 w=9.72 l=9.72
xrv2p tap2 g2p vss sky130_fd_pr__res_high_po_0p35 l=9.09
xrv2n tap2 g2n vss sky130_fd_pr__res_high_po_0p35 l=9.09
xmv2p vss g2p vss vctrl sky130_fd_pr__pfet_01v8 w=23.81 l=0.5 nf=2 ad=3.452 as=6.905 pd=24.39 ps=48.78
xmv2n vss g2n vss vctrl sky130_fd_pr__pfet_01v8 w=23.81 l=0.5 nf=2 ad=3.452 as=6.905 pd=24.39 ps=48.78

xcv3p outp g3p sky130_fd_pr__cap_mim_m3_1 w=9.72 l=9.72
xcv3n outn g3n sky130_fd_pr__cap_mim_m3_1 w=9.72 l=9.72
xrv3p tap3 g3p vss sky130_fd_pr__res_high_po_0p35 l=9.09
xrv3n tap3 g3n vss sky130_fd_pr__res_high_po_0p35 l=9.09
xmv3p vss g3p vss vctrl sky130_fd_pr__pfet_01v8 w=23.81 l=0.5 nf=2 ad=3.452 as=6.905 pd=24.39 ps=48.78
xmv3n vss g3n vss vctrl sky130_fd_pr__pfet_01v8 w=23.81 l=0.5 nf=2 ad=3.452 as=6.905 pd=24.39 ps=48.78

* PLATE AND WELL PARASITICS
* MIM bottom plates (metal3, 0.14 um beyond the top plate) at 12.4 aF/um2 and 41 aF/um of
* edge to substrate, the kit's Magic extraction figures for metal3.
cplate_fixedp outn vss 3.5f
cplate_fixedn outp vss 3.5f
cplate_b0p b0p vss 1.2f
cplate_b0n b0n vss 1.2f
cplate_b1p b1p vss 1.9f
cplate_b1n b1n vss 1.9f
cplate_b2p b2p vss 3.1f
cplate_b2n b2n vss 3.1f
cplate_b3p b3p vss 5.1f
cplate_b3n b3n vss 5.1f
cplate_g1p g1p vss 2.9f
cplate_g1n g1n vss 2.9f
cplate_g2p g2p vss 2.9f
cplate_g2n g2n vss 2.9f
cplate_g3p g3p vss 2.9f
cplate_g3n g3n vss 2.9f
* The six varactors share one n-well of about 14 x 12 um on vctrl. Its junction to substrate
* is 92 aF/um2 and 582 aF/um of edge at zero bias, from the kit's p-substrate to n-well
* diode model.
cwell vctrl vss 47f

* WIRING
cw_outp outp vss 20f ; tank routing to core, bank and varactors
cw_outn outn vss 20f
.ends vco
