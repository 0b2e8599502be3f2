.subckt mon_ta in1 in2 arm chop bypass vb out1 out2 vdd vss

* CHOP
* chop exchanges the two edges, so the sign of the difference flips at the amplifier and its
* own offset and the digitizer's cancel in the difference of the two chop states.
xinv_chn chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_chp chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_1an a1 chopb in1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_1ap a1 chop in1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_1bn a1 chop in2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_1bp a1 chopb in2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_2an a2 chopb in2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_2ap a2 chop in2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_2bn a2 chop in1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_2bp a2 chopb in1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BOOST BIAS
* bypass grounds the boost sources' gates, which leaves a gain of 1 for the gain readout.
xinv_byn bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_byp bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_vbn vbb bypassb vb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_vbp vbb bypass vb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_vb vbb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STAGES
xstage1 a1 a2 mid1 mid2 arm vb vbb vdd vss mon_ta_stage cnode=7 wout=1
xstage2 mid1 mid2 out1 out2 arm vb vbb vdd vss mon_ta_stage cnode=14 wout=2
.ends mon_ta

.subckt mon_ta_stage in1 in2 out1 out2 arm vb vbb vdd vss cnode=5 wout=1
* Each input starts its node's discharge through its own switch, with the small sources
* (4 units) and the boost sources (5 units). One signal, NAND of both inputs, cuts both
* boosts, so the earlier node is boosted for exactly the input difference longer and the
* output difference is (1 + 5/4) times the input difference.
xnand_n1 cut in1 cut_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast, so both boosts end soon after the later input
xnand_n2 cut_m in2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_p1 cut in1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_p2 cut in2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xpre_a xa arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge while disarmed
xstart_a xa in1 na vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall_a na vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=4 ad=0.29 as=0.435 pd=2.58 ps=3.87 ; 4 units of 0.5 um
xcut_a na cut ba vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_a ba vbb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 nf=5 ad=0.3625 as=0.435 pd=3.225 ps=3.87 ; 5 units of 0.5 um
xc_a xa vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(cnode/2)} l={sqrt(cnode/2)}
xout_an out1 xa vss vss sky130_fd_pr__nfet_01v8 w={wout} l=0.15 nf=1 ad={0.29*wout} as={0.29*wout} pd={2*wout+0.58} ps={2*wout+0.58}
xout_ap out1 xa vdd vdd sky130_fd_pr__pfet_01v8 w={2*wout} l=0.15 nf=1 ad={0.58*wout} as={0.58*wout} pd={4*wout+0.58} ps={4*wout+0.58}

xpre_b xb arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_b xb in2 nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall_b nb vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=4 ad=0.29 as=0.435 pd=2.58 ps=3.87
xcut_b nb cut bb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_b bb vbb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 nf=5 ad=0.3625 as=0.435 pd=3.225 ps=3.87
xc_b xb vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(cnode/2)} l={sqrt(cnode/2)}
xout_bn out2 xb vss vss sky130_fd_pr__nfet_01v8 w={wout} l=0.15 nf=1 ad={0.29*wout} as={0.29*wout} pd={2*wout+0.58} ps={2*wout+0.58}
xout_bp out2 xb vdd vdd sky130_fd_pr__pfet_01v8 w={2*wout} l=0.15 nf=1 ad={0.58*wout} as={0.58*wout} pd={4*wout+0.58} ps={4*wout+0.58}
.ends mon_ta_stage
