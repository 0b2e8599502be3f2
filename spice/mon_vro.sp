.subckt mon_vro start stop rst sign count0 count1 count2 count3 count4 count5 count6 over done slow_div fast_div vdd vss
+ wr=112 lr=0.25 wload=4 wstep=4.7
* sign is 1 when start rose before stop, that is when the interval from start to stop is positive.

* RESET
xrstb_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstb_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUTS
* rst holds both edge nodes high, which holds the arbiter open and both rings stopped.
xin_s1n start_b start in_s_m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 30 ps edges into the arbiter
xin_s2n in_s_m rstb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_s1p start_b start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_s2p start_b rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_p1n stop_b stop in_p_m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_p2n in_p_m rstb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_p1p stop_b stop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_p2p stop_b rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_start_b start_b vss 2f
cw_stop_b stop_b vss 2f

* ARBITER
* Cross-coupled NOR2 pair: the first edge node to fall wins and holds the other side low.
* Both sides carry the same gate load. The fast input edges hold the offset near 0.1 ps.
xarb_s1n win_s start_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarb_s2n win_s win_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarb_s1p arb_s_m start_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarb_s2p win_s win_p arb_s_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarb_p1n win_p stop_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarb_p2n win_p win_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarb_p1p arb_p_m stop_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarb_p2p win_p win_s arb_p_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsign1_n sign_b win_s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsign1_p sign_b win_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsign2_n sign sign_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsign2_p sign sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsignd_n sign_dummy win_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; balances the arbiter's loads
xsignd_p sign_dummy win_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* EDGE DELAYS
* Both edges wait about 300 ps, so the arbiter has set the crossing switch before either edge
* reaches it, for intervals down to a fraction of a count.
xdls1n start_d1 start_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.4 um: about 100 ps a stage
xdls1p start_d1 start_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdls2n start_d2 start_d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdls2p start_d2 start_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdls3n start_d start_d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdls3p start_d start_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdlp1n stop_d1 stop_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlp1p stop_d1 stop_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdlp2n stop_d2 stop_d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlp2p stop_d2 stop_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdlp3n stop_d stop_d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlp3p stop_d stop_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CROSSING SWITCH
* Set by the arbiter: the earlier edge goes to the slow ring and the later one to the fast ring.
* Before a decision the switch rests as for stop first, and an edge that meets an unsettled switch
* belongs to an interval of a count or so either way.
xsw_ssn early sign start_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_ssp early sign_b start_d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_psn early sign_b stop_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_psp early sign stop_d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_sfn late sign_b start_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_sfp late sign start_d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_pfn late sign stop_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_pfp late sign_b stop_d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_early early vss 2f
cw_late late vss 2f

* RING ENABLES
* The slow side's first inverter is the weaker one and starts the slow ring about 20 ps later. That
* stands for the coincidence flops' own offset: a flop still reads the slow edge as first while it
* comes up to 17 ps after the fast one.
xens1n early_b early vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xens1p early_b early vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xens4n slow_en early_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xens4p slow_en early_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xenf1n late_b late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenf1p late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenf2n fast_en late_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xenf2p fast_en late_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_slow_en slow_en vss 5f
cw_fast_en fast_en vss 5f

* RINGS
* Two rings of the same devices. Their gate area (about 340 um2 each) holds the mismatch of the period
* difference near 0.1 % at one sigma, and the extra gate load on the slow ring's node 1 sets the step.
xslow slow_en slow0 slow1 slow2 vdd vss mon_vro_ring wr={wr} lr={lr}
xfast fast_en fast0 fast1 fast2 vdd vss mon_vro_ring wr={wr} lr={lr}
xload_s vss slow1 vss vss sky130_fd_pr__nfet_01v8 w={wload+wstep} l=0.3 nf=1 ad={0.29*(wload+wstep)} as={0.29*(wload+wstep)} pd={2*(wload+wstep)+0.58} ps={2*(wload+wstep)+0.58} ; 4.7 um more than the fast ring's sets the step
xload_f vss fast1 vss vss sky130_fd_pr__nfet_01v8 w={wload} l=0.3 nf=1 ad={0.29*wload} as={0.29*wload} pd={2*wload+0.58} ps={2*wload+0.58}

* TAPS
* Each ring is read through a chain of its own. The count gate hangs on the third inverter, because
* on the first one its switching reached the ring node through the inverter's gate-drain charge and
* moved the step by 0.5 ps in some mismatch samples.
xtap_s1n slow_tb slow1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap_s1p slow_tb slow1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtap_s2n slow_clk slow_tb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap_s2p slow_clk slow_tb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtap_s3n slow_cb slow_clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; count gate and end flop clocks
xtap_s3p slow_cb slow_clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtap_f1n fast_tb fast1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap_f1p fast_tb fast1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtap_f2n fast_clk fast_tb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap_f2p fast_clk fast_tb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtap_f3n fast_cb fast_clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap_f3p fast_cb fast_clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_slow_clk slow_clk vss 3f
cw_fast_clk fast_clk vss 3f

* RING DIVIDERS
* The first toggle of each divider also holds its ring's edge count modulo 2 for the coincidence.
xsdiv0 slow_clk slow_q0 rst vdd vss mon_vro_tff
xsdiv1 slow_q0 slow_q1 rst vdd vss mon_vro_tff
xsdiv2 slow_q1 slow_q2 rst vdd vss mon_vro_tff
xsdiv3 slow_q2 slow_q3 rst vdd vss mon_vro_tff
xfdiv0 fast_clk fast_q0 rst vdd vss mon_vro_tff
xfdiv1 fast_q0 fast_q1 rst vdd vss mon_vro_tff
xfdiv2 fast_q1 fast_q2 rst vdd vss mon_vro_tff
xfdiv3 fast_q2 fast_q3 rst vdd vss mon_vro_tff
xsdo_n slow_div slow_q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdo_p slow_div slow_q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfdo_n fast_div fast_q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfdo_p fast_div fast_q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COINCIDENCE
* Each ring's edge count modulo 2 sits in the first toggle of its divider. On an even fast edge the
* slow toggle has already risen unless the fast ring has caught up, and on an odd one it has already
* fallen, so one flop for each direction tells lead from lag for any lag up to a whole slow period.
* Both toggles and both inverters are alike, and the dummy gates give the slow toggle the fast
* toggle's load, so the flops' own offset is the only one, and the slow ring's enable takes it up.
xpar_s1n slow_q0b slow_q0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpar_s1p slow_q0b slow_q0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpar_s2n slow_q0bb slow_q0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpar_s2p slow_q0bb slow_q0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpar_f1n fast_q0b fast_q0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpar_f1p fast_q0b fast_q0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpar_f2n fast_q0bb fast_q0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpar_f2p fast_q0bb fast_q0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdum_bn vss slow_q0b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; clock less data gate load
xdum_bp vdd slow_q0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum_bbn vss slow_q0bb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdum_bbp vdd slow_q0bb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcatch_e slow_q0bb fast_q0bb catch_e rst vdd vss mon_vro_dff
xcatch_o slow_q0b fast_q0b catch_o rstb vdd vss mon_vro_dffh

* END LATCH
xend_1n ended rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xend_2n ended ended_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xend_1p end_m1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xend_2p ended ended_b end_m1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xendb_1n ended_b catch_e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xendb_2n ended_b catch_o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xendb_3n ended_b full vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xendb_4n ended_b ended vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xendb_1p end_m2 catch_e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xendb_2p end_m3 catch_o end_m2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xendb_3p end_m4 full end_m3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xendb_4p ended_b ended end_m4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COUNTER
* One count for every slow period until the conversion ends, on the slow clock's rise. ended is
* retimed by a flop on the slow clock's fall, so the count gate only sees it change while the slow
* clock is low and no count pulse is cut short. ended rises 0.0 (ff) to 0.7 (ss, -40 C) of a slow
* period after the coincident slow rise, and two small inverters move it to 0.3 to 1.1, which keeps
* it at least 37 ps before the flop's clock edge or about 150 ps after it. The flop rests in reset
* with running low, which blocks the count at the first slow rise, so reset's 127 wraps to 0 on the
* second and the count is the number of fast edges that still lagged.
* full stops the count clock directly, about 110 ps after the count that sets it. bit7 is high from the
* first count to the 128th, which tells a full count from reset.
xedl1_n ended_d1 ended vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak: 60 to 100 ps for the pair
xedl1_p ended_d1 ended vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xedl2_n ended_d ended_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xedl2_p ended_d ended_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsync ended_d slow_cb running rst rstb vdd vss mon_vro_dffr
xsyncf vss fast_cb fast_running rst rstb vdd vss mon_vro_dffr ; clock load mirror on the fast side
xstop_n stopped running vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstop_p stopped running vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstopf_n fast_stopped fast_running vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstopf_p fast_stopped fast_running vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcclk_1n count_clk slow_cb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcclk_2n count_clk stopped vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcclk_3n count_clk full vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcclk_1p cclk_m1 slow_cb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcclk_2p cclk_m2 stopped cclk_m1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcclk_3p count_clk full cclk_m2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcclk_d1n fast_cg fast_cb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of the count gate
xcclk_d2n fast_cg fast_stopped vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcclk_d3n fast_cg full vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcclk_d1p fast_cg_m1 fast_cb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcclk_d2p fast_cg_m2 fast_stopped fast_cg_m1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcclk_d3p fast_cg full fast_cg_m2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcclk_dl vss fast_cg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the first count stage's clock load
xbit0 count_clk bit0_q rst vdd vss mon_vro_tff
xbit1 bit0_q bit1_q rst vdd vss mon_vro_tff
xbit2 bit1_q bit2_q rst vdd vss mon_vro_tff
xbit3 bit2_q bit3_q rst vdd vss mon_vro_tff
xbit4 bit3_q bit4_q rst vdd vss mon_vro_tff
xbit5 bit4_q bit5_q rst vdd vss mon_vro_tff
xbit6 bit5_q bit6_q rst vdd vss mon_vro_tff
xbit7 bit6_q bit7_q rst vdd vss mon_vro_tff
xout0_n count0 bit0_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout0_p count0 bit0_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout1_n count1 bit1_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout1_p count1 bit1_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout2_n count2 bit2_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout2_p count2 bit2_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout3_n count3 bit3_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout3_p count3 bit3_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout4_n count4 bit4_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout4_p count4 bit4_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout5_n count5 bit5_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout5_p count5 bit5_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout6_n count6 bit6_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout6_p count6 bit6_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FULL SCALE
* full = count 127 with bit7. count0 enters as bit0's own output, one gate from full, because the
* count that sets full changes bit0 alone.
xfa_1n fa_m1 count1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_2n fa_m2 count2 fa_m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_3n full_lo count3 fa_m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_1p full_lo count1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfa_2p full_lo count2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfa_3p full_lo count3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_1n fb_m1 count4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_2n fb_m2 count5 fb_m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_3n fb_m3 count6 fb_m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_4n full_hi bit7_q fb_m3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_1p full_hi count4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_2p full_hi count5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_3p full_hi count6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_4p full_hi bit7_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull_1n full bit0_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull_2n full full_lo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull_3n full full_hi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfull_1p full_m1 bit0_q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfull_2p full_m2 full_lo full_m1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfull_3p full full_hi full_m2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfullb_n full_b full vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfullb_p full_b full vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLAGS
xover_1n over ended_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xover_2n over full_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xover_1p over_m ended_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xover_2p over full_b over_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_1n done ended_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdone_2n done full vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdone_1p done_m ended_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_2p done full done_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mon_vro

.subckt mon_vro_ring en n0 n1 n2 vdd vss wr=112 lr=0.25
* NAND2 with the feedback device next to the output, then two inverters. The enable's pull-up only
* holds node 0 while the ring is stopped, so it is small.
xn0a n0 n2 n0m vss sky130_fd_pr__nfet_01v8 w={2*wr} l={lr} nf=4 ad={0.145*2*wr} as={0.2175*2*wr} pd={2*wr+1.16} ps={3*wr+1.74}
xn0b n0m en vss vss sky130_fd_pr__nfet_01v8 w={2*wr} l={lr} nf=4 ad={0.145*2*wr} as={0.2175*2*wr} pd={2*wr+1.16} ps={3*wr+1.74}
xp0a n0 n2 vdd vdd sky130_fd_pr__pfet_01v8 w={2*wr} l={lr} nf=4 ad={0.145*2*wr} as={0.2175*2*wr} pd={2*wr+1.16} ps={3*wr+1.74}
xp0b n0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 n1 n0 vss vss sky130_fd_pr__nfet_01v8 w={wr} l={lr} nf=4 ad={0.145*wr} as={0.2175*wr} pd={wr+1.16} ps={1.5*wr+1.74}
xp1 n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w={2*wr} l={lr} nf=4 ad={0.145*2*wr} as={0.2175*2*wr} pd={2*wr+1.16} ps={3*wr+1.74}
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w={wr} l={lr} nf=4 ad={0.145*wr} as={0.2175*wr} pd={wr+1.16} ps={1.5*wr+1.74}
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w={2*wr} l={lr} nf=4 ad={0.145*2*wr} as={0.2175*2*wr} pd={2*wr+1.16} ps={3*wr+1.74}
cw0 n0 vss 15f ; ring routing
cw1 n1 vss 15f
cw2 n2 vss 15f
.ends mon_vro_ring

.subckt mon_vro_tff clk q rst vdd vss
* TSPC toggle for clocks that rest low. rst pulls q low, which sets the first node high, so every
* node is driven while the ring is stopped.
xs1p1 s1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p2 x clk s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n x q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n1 y x s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2n2 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3p q y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n1 q clk s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n2 s3 y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst q rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mon_vro_tff

.subckt mon_vro_dff d clk q rst vdd vss
* The same TSPC stages as a flop: q is the inverse of d at the rising clock edge.
xs1p1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p2 x clk s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n x d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n1 y x s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2n2 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3p q y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n1 q clk s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n2 s3 y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst q rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mon_vro_dff

.subckt mon_vro_dffh d clk q rstb vdd vss
* The flop for a clock that rests high. rstb low holds the second node high, so q is driven low
* whatever the clock.
xs1p1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p2 x clk s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n x d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n1 y x s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2n2 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3p q y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n1 q clk s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n2 s3 y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst y rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mon_vro_dffh

.subckt mon_vro_dffr d clk q rst rstb vdd vss
* The flop for a clock that rests high, with the first node also held low in reset: a low data
* input leaves that node undriven while the clock rests high.
xs1p1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p2 x clk s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n x d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n1 y x s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2n2 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3p q y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n1 q clk s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n2 s3 y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst y rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstx x rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends mon_vro_dffr
