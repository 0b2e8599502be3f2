.subckt mon_ta in1 in2 out1 out2 bypass vdd vss

xstage1 in1 in2 mid1 mid2 bypass vdd vss mon_ta_stage1
xstage2 mid1 mid2 out1 out2 bypass vdd vss mon_ta_stage2
.ends mon_ta

.subckt mon_ta_stage1 in1 in2 out1 out2 bypass vdd vss
* Each side discharges with the small and the boost device until the other
* input arrives, then with the small device alone, so the earlier side gains
* time in proportion to boost over small. bypass turns the boost off.
xpre_a x_a in1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_a x_a in1 s_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall_a s_a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sets the slope
xboost_a s_a g_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sets the gain against the small device
xnor_ana g_a in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_anb g_a bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_apa nor_a_m in2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_apb g_a bypass nor_a_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_an out1 x_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_ap out1 x_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_a x_a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; ramp capacitor
xpre_b x_b in2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_b x_b in2 s_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall_b s_b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_b s_b g_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_bna g_b in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_bnb g_b bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_bpa nor_b_m in1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_bpb g_b bypass nor_b_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_bn out2 x_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_bp out2 x_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_b x_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; ramp capacitor
.ends mon_ta_stage1

.subckt mon_ta_stage2 in1 in2 out1 out2 bypass vdd vss
xpre_a x_a in1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_a x_a in1 s_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall_a s_a vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sets the slope
xboost_a s_a g_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sets the gain against the small device
xnor_ana g_a in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_anb g_a bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_apa nor_a_m in2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_apb g_a bypass nor_a_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_an out1 x_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_ap out1 x_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_a x_a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; ramp capacitor
xpre_b x_b in2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_b x_b in2 s_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall_b s_b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_b s_b g_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_bna g_b in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_bnb g_b bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_bpa nor_b_m in1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_bpb g_b bypass nor_b_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_bn out2 x_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_bp out2 x_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_b x_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; ramp capacitor
.ends mon_ta_stage2
