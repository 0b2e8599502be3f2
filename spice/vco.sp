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
xcfixed outp outn sky130_fd_pr__cap_mim_m3_1 w=16.70 l=16.70 ; band 0 spans 5.30 to 5.41 GHz at tt

* SWITCHED BANK
* Each bit is a MIM pair with a differential switch between the bottom plates. Small
* pull-downs hold the plates at vss when the bit is on, and weak pull-ups park them at
* vdd when it is off, which reverse-biases the switch junctions and lowers the off
* capacitance. Bits 1 to 3 are 1 %, 2.5 % and 3.5 % over binary because their wider
* switches add more off-state capacitance.
xcb0p outp b0p sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 ; 42 fF, about 47 MHz a step at 5 GHz
xcb0n outn b0n sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xmb0 b0p band0 b0n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; on-resistance scaled with the MIM, branch Q about 20
xmb0dp b0p band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC paths only
xmb0dn b0n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0up b0p band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0un b0n band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xcb1p outp b1p sky130_fd_pr__cap_mim_m3_1 w=6.47 l=6.47
xcb1n outn b1n sky130_fd_pr__cap_mim_m3_1 w=6.47 l=6.47
xmb1 b1p band1 b1n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmb1dp b1p band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1dn b1n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1up b1p band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1un b1n band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xcb2p outp b2p sky130_fd_pr__cap_mim_m3_1 w=9.22 l=9.22
xcb2n outn b2n sky130_fd_pr__cap_mim_m3_1 w=9.22 l=9.22
xmb2 b2p band2 b2n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmb2dp b2p band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2dn b2n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2up b2p band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2un b2n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xcb3p outp b3p sky130_fd_pr__cap_mim_m3_1 w=13.11 l=13.11
xcb3n outn b3n sky130_fd_pr__cap_mim_m3_1 w=13.11 l=13.11
xmb3 b3p band3 b3n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xmb3dp b3p band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3dn b3n band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3up b3p band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3un b3n band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VARACTOR LADDER
xrl0 vss tap1 vss sky130_fd_pr__res_high_po_0p35 l=5.07 ; taps at 0.33, 0.56 and 0.81 of vdd, 100 uA at tt
xrl1 tap1 tap2 vss sky130_fd_pr__res_high_po_0p35 l=3.06
xrl2 tap2 tap3 vss sky130_fd_pr__res_high_po_0p35 l=3.56
xrl3 tap3 vdd vss sky130_fd_pr__res_high_po_0p35 l=2.55

* VARACTORS
* Source and drain sit at vss and the n-well at vctrl, so each gate moves between
* accumulation and depletion only. With source and drain on vctrl the channel inverts
* at the top of the window and the gain falls, then reverses.
xcv1p outp g1p sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 ; 150 fF coupling, 2x the varactor in accumulation
xcv1n outn g1n sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xrv1p tap1 g1p vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10k, 2 ns gate settling for a few percent of tank loss
xrv1n tap1 g1n vss sky130_fd_pr__res_high_po_0p35 l=9.09
xmv1p vss g1p vss vctrl sky130_fd_pr__pfet_01v8 w=18.9 l=0.5 nf=2 ad=2.74 as=5.481 pd=19.48 ps=38.96 ; three taps give about 95 MHz/V at 5 GHz
xmv1n vss g1n vss vctrl sky130_fd_pr__pfet_01v8 w=18.9 l=0.5 nf=2 ad=2.74 as=5.481 pd=19.48 ps=38.96

xcv2p outp g2p sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcv2n outn g2n sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xrv2p tap2 g2p vss sky130_fd_pr__res_high_po_0p35 l=9.09
xrv2n tap2 g2n vss sky130_fd_pr__res_high_po_0p35 l=9.09
xmv2p vss g2p vss vctrl sky130_fd_pr__pfet_01v8 w=18.9 l=0.5 nf=2 ad=2.74 as=5.481 pd=19.48 ps=38.96
xmv2n vss g2n vss vctrl sky130_fd_pr__pfet_01v8 w=18.9 l=0.5 nf=2 ad=2.74 as=5.481 pd=19.48 ps=38.96

xcv3p outp g3p sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcv3n outn g3n sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xrv3p tap3 g3p vss sky130_fd_pr__res_high_po_0p35 l=9.09
xrv3n tap3 g3n vss sky130_fd_pr__res_high_po_0p35 l=9.09
xmv3p vss g3p vss vctrl sky130_fd_pr__pfet_01v8 w=18.9 l=0.5 nf=2 ad=2.74 as=5.481 pd=19.48 ps=38.96
xmv3n vss g3n vss vctrl sky130_fd_pr__pfet_01v8 w=18.9 l=0.5 nf=2 ad=2.74 as=5.481 pd=19.48 ps=38.96

* WIRING
cw_outp outp vss 20f ; tank routing to core, bank and varactors
cw_outn outn vss 20f
.ends vco
