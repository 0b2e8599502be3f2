.subckt mon_ta in1 in2 en arm chop bypass zero trim0 trim1 trim2 trim3 trim4 trim5 out1 out2 vdd vss ltrim=0.15 c1=4.6 c2=5 b1=8 b2=6
* Rising edges in, rising edges out: out2 - out1 is about 4.8 times in2 - in1 with chop 0 and in1 - in2 with
* chop 1. Every path is dynamic. arm low precharges, so the inputs must fall before arm falls, and en low
* holds both stages' inputs low, so nothing conducts while idle.

* SELECTION
* Side 1 takes in1 unless chop is set and zero is not. Side 2 takes in2 only while neither is set. The
* gates are precharged because a static AND-OR-invert's pull-up put its two branches 14 ps apart, which
* zero (in1 through one branch on each side) read as offset. Each select device sits between w and its
* input device, so an input that its side does not take kicks no charge onto w.
xzb_n zerob zero vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzb_p zerob zero vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs11_n1 sx chop s11m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs11_n2 s11m zerob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs11_p1 sx chop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs11_p2 sx zerob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs22_n1 sy chop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs22_n2 sy zero vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs22_p1 s22m chop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs22_p2 sy zero s22m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The four select lines come from like inverters, so each holds its gates alike in every state. A select
* line held by one pfet in one chop state and by two in the other moved the offset by 1.3 ps.
xb12_n s12 sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb12_p s12 sx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb11_n s11 s12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb11_p s11 s12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb21_n s21 sy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb21_p s21 sy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb22_n s22 s21 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb22_p s22 s21 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* side 1
xsel_1a w1 s11 m1a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=8.58 ps=4.58
xsel_1b m1a in1 foot1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=8.58 ps=4.58
xsel_1c w1 s12 m1c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=8.58 ps=4.58
xsel_1d m1c in2 foot1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=8.58 ps=4.58
xsel_1e foot1 en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=0.87 pd=12.58 ps=6.58
xpre_1w w1 arm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeep_1 w1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds w1 at vdd against the select devices' leakage
xdrv_1n a1 w1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.435 pd=6.58 ps=3.58
xdrv_1p a1 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=1.16 pd=16.58 ps=8.58
cw_a1 a1 vss 3f

* side 2
xsel_2a w2 s22 m2a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=8.58 ps=4.58
xsel_2b m2a in2 foot2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=8.58 ps=4.58
xsel_2c w2 s21 m2c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=8.58 ps=4.58
xsel_2d m2c in1 foot2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=8.58 ps=4.58
xsel_2e foot2 en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=0.87 pd=12.58 ps=6.58
xpre_2w w2 arm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeep_2 w2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds w2 at vdd against the select devices' leakage
xdrv_2n a2 w2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.435 pd=6.58 ps=3.58
xdrv_2p a2 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=1.16 pd=16.58 ps=8.58
cw_a2 a2 vss 3f

* STAGES
xstage1 a1 a2 mid1 mid2 ramp1 ramp2 arm bypass vdd vss mon_ta_stage small=4 boost={b1} cnode={c1} wn=2.5 wp=20
xstage2 mid1 mid2 out1 out2 ramp3 ramp4 arm bypass vdd vss mon_ta_stage small=4 boost={b2} cnode={c2} wn=1 wp=8
cw_mid1 mid1 vss 3f
cw_mid2 mid2 vss 3f

* OFFSET TRIM
* Each unit is a 0.42 um pfet switch and a 0.42 um nfet capacitor on the second stage's ramp3, where it
* moves the output by about 0.6 ps at the input at tt. A bit at 0 adds its 2^k units, so code up speeds
* ramp3 and moves out1 earlier. ramp4 carries code 32's load. The trim lines drive switch gates only.
xtsw0 ramp3 trim0 tcap0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap0 vss tcap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={ltrim} nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsw1 ramp3 trim1 tcap1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1827 as=0.1827 pd=2.13 ps=2.13
xtcap1 vss tcap1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l={ltrim} nf=2 ad=0.1827 as=0.1827 pd=2.13 ps=2.13
xtsw2 ramp3 trim2 tcap2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.3045 as=0.3045 pd=3.55 ps=3.55
xtcap2 vss tcap2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l={ltrim} nf=4 ad=0.3045 as=0.3045 pd=3.55 ps=3.55
xtsw3 ramp3 trim3 tcap3 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.5481 as=0.5481 pd=6.39 ps=6.39
xtcap3 vss tcap3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l={ltrim} nf=8 ad=0.5481 as=0.5481 pd=6.39 ps=6.39
xtsw4 ramp3 trim4 tcap4 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=16 ad=1.0353 as=1.0353 pd=12.07 ps=12.07
xtcap4 vss tcap4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l={ltrim} nf=16 ad=1.0353 as=1.0353 pd=12.07 ps=12.07
xtsw5 ramp3 trim5 tcap5 vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=32 ad=2.0097 as=2.0097 pd=23.43 ps=23.43
xtcap5 vss tcap5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l={ltrim} nf=32 ad=2.0097 as=2.0097 pd=23.43 ps=23.43
xhsw_on ramp4 vss hcap_on vdd sky130_fd_pr__pfet_01v8 w=13.02 l=0.15 nf=31 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
xhcap_on vss hcap_on vss vss sky130_fd_pr__nfet_01v8 w=13.02 l={ltrim} nf=31 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
xhsw_off ramp4 vdd hoff vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=32 ad=2.0097 as=2.0097 pd=23.43 ps=23.43
.ends mon_ta

.subckt mon_ta_stage in1 in2 out1 out2 ramp1 ramp2 arm bypass vdd vss small=4 boost=5 cnode=8 wn=2 wp=4 lunit=0.5 wcut=4
* Each input turns on its ramp's small sources (small units) and boost sources (boost units) of one
* 0.5/0.5 um unit at full gate drive. cut falls once both inputs are high and ends both boosts together
* through the switches at the boost sources' sources, so the earlier ramp is boosted for exactly the input
* difference longer and the gain is near 1 + boost/small. bypass holds cut low, so the gain is 1.
* Two stacks in opposite order, so the later input sees the same falling cut through its gate on either
* side. One stack alone slowed a late in1 by 2.5 ps more than a late in2.
xcut_n1 cut in1 cutm vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; fast, so cut falls soon after the later input
xcut_n2 cutm in2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcut_n4 cut in2 cutn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcut_n5 cutn in1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcut_n3 cut bypass vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcut_p1 cutp in1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcut_p2 cutp in2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcut_p3 cut bypass cutp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xpre_1 ramp1 arm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xsmall_1 ramp1 in1 vss vss sky130_fd_pr__nfet_01v8 w={0.5*small} l={lunit} nf={small} ad={0.0725*small} as={0.0725*small+0.0725} pd={0.79*small} ps={0.79*small+0.79} ; 0.5/0.5 um units
xgate_1 boost1 cut vss vss sky130_fd_pr__nfet_01v8 w={wcut} l=0.15 nf=2 ad={0.145*wcut} as={0.29*wcut} pd={wcut+0.58} ps={2*wcut+1.16} ; wide, so the boost stays saturated
xboost_1 ramp1 in1 boost1 vss sky130_fd_pr__nfet_01v8 w={0.5*boost} l={lunit} nf={boost} ad={0.0725*boost} as={0.0725*boost+0.0725} pd={0.79*boost} ps={0.79*boost+0.79}
xc_1 ramp1 vss sky130_fd_pr__cap_mim_m3_1 w={cnode} l={cnode}
xout_1n out1 ramp1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xout_1p out1 ramp1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=2 ad={0.145*wp} as={0.29*wp} pd={wp+0.58} ps={2*wp+1.16}

xpre_2 ramp2 arm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xsmall_2 ramp2 in2 vss vss sky130_fd_pr__nfet_01v8 w={0.5*small} l={lunit} nf={small} ad={0.0725*small} as={0.0725*small+0.0725} pd={0.79*small} ps={0.79*small+0.79}
xgate_2 boost2 cut vss vss sky130_fd_pr__nfet_01v8 w={wcut} l=0.15 nf=2 ad={0.145*wcut} as={0.29*wcut} pd={wcut+0.58} ps={2*wcut+1.16}
xboost_2 ramp2 in2 boost2 vss sky130_fd_pr__nfet_01v8 w={0.5*boost} l={lunit} nf={boost} ad={0.0725*boost} as={0.0725*boost+0.0725} pd={0.79*boost} ps={0.79*boost+0.79}
xc_2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 w={cnode} l={cnode}
xout_2n out2 ramp2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xout_2p out2 ramp2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=2 ad={0.145*wp} as={0.29*wp} pd={wp+0.58} ps={2*wp+1.16}
.ends mon_ta_stage
