.subckt mon_vro start stop rst chop count0 count1 count2 count3 count4 count5 count6 over done slow_div fast_div vdd vss
+ wrn=2 wrp=4 lr=0.2 wbase=1 wstep=0.15 wlead=10

* CONTROL
xinv_rstn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_rstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_chopn chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_chopp chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RINGS
* The slow ring starts on the stop side and the fast ring on the start side after the lead,
* so the fast ring catches up after (lead - dt)/step slow periods and the count rises with the
* interval. Three stages of 0.2 um devices give about 310 ps at tt. The gate loads on node 1
* differ by 0.15 um, which sets the step near 1.1 ps, so 127 steps fit in half a period.
xslow0na slow0 stop_buf xslow0_m vss sky130_fd_pr__nfet_01v8 w={2*wrn} l={lr} nf=2 ad={0.29*wrn} as={0.58*wrn} pd={2*wrn+0.58} ps={4*wrn+1.16}
xslow0nb xslow0_m slow2 vss vss sky130_fd_pr__nfet_01v8 w={2*wrn} l={lr} nf=2 ad={0.29*wrn} as={0.58*wrn} pd={2*wrn+0.58} ps={4*wrn+1.16}
xslow0pa slow0 stop_buf vdd vdd sky130_fd_pr__pfet_01v8 w={wrp} l={lr} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*wrp+0.58} ps={2*wrp+0.58}
xslow0pb slow0 slow2 vdd vdd sky130_fd_pr__pfet_01v8 w={wrp} l={lr} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*wrp+0.58} ps={2*wrp+0.58}
xslow1n slow1 slow0 vss vss sky130_fd_pr__nfet_01v8 w={wrn} l={lr} nf=1 ad={0.29*wrn} as={0.29*wrn} pd={2*wrn+0.58} ps={2*wrn+0.58}
xslow1p slow1 slow0 vdd vdd sky130_fd_pr__pfet_01v8 w={wrp} l={lr} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*wrp+0.58} ps={2*wrp+0.58}
xslow2n slow2 slow1 vss vss sky130_fd_pr__nfet_01v8 w={wrn} l={lr} nf=1 ad={0.29*wrn} as={0.29*wrn} pd={2*wrn+0.58} ps={2*wrn+0.58}
xslow2p slow2 slow1 vdd vdd sky130_fd_pr__pfet_01v8 w={wrp} l={lr} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*wrp+0.58} ps={2*wrp+0.58}
xfast0na fast0 lead xfast0_m vss sky130_fd_pr__nfet_01v8 w={2*wrn} l={lr} nf=2 ad={0.29*wrn} as={0.58*wrn} pd={2*wrn+0.58} ps={4*wrn+1.16}
xfast0nb xfast0_m fast2 vss vss sky130_fd_pr__nfet_01v8 w={2*wrn} l={lr} nf=2 ad={0.29*wrn} as={0.58*wrn} pd={2*wrn+0.58} ps={4*wrn+1.16}
xfast0pa fast0 lead vdd vdd sky130_fd_pr__pfet_01v8 w={wrp} l={lr} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*wrp+0.58} ps={2*wrp+0.58}
xfast0pb fast0 fast2 vdd vdd sky130_fd_pr__pfet_01v8 w={wrp} l={lr} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*wrp+0.58} ps={2*wrp+0.58}
xfast1n fast1 fast0 vss vss sky130_fd_pr__nfet_01v8 w={wrn} l={lr} nf=1 ad={0.29*wrn} as={0.29*wrn} pd={2*wrn+0.58} ps={2*wrn+0.58}
xfast1p fast1 fast0 vdd vdd sky130_fd_pr__pfet_01v8 w={wrp} l={lr} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*wrp+0.58} ps={2*wrp+0.58}
xfast2n fast2 fast1 vss vss sky130_fd_pr__nfet_01v8 w={wrn} l={lr} nf=1 ad={0.29*wrn} as={0.29*wrn} pd={2*wrn+0.58} ps={2*wrn+0.58}
xfast2p fast2 fast1 vdd vdd sky130_fd_pr__pfet_01v8 w={wrp} l={lr} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*wrp+0.58} ps={2*wrp+0.58}
xstep vss slow1 vss vss sky130_fd_pr__nfet_01v8 w={wbase+wstep} l=0.15 nf=1 ad={0.29*(wbase+wstep)} as={0.29*(wbase+wstep)} pd={2*(wbase+wstep)+0.58} ps={2*(wbase+wstep)+0.58} ; gate load, the difference sets the vernier step
xbase vss fast1 vss vss sky130_fd_pr__nfet_01v8 w={wbase} l=0.15 nf=1 ad={0.29*wbase} as={0.29*wbase} pd={2*wbase+0.58} ps={2*wbase+0.58}
cw_slow slow1 vss 1f ; ring routing
cw_fast fast1 vss 1f

* LEAD
* Both inputs pass two inverters of the rings' own devices; the start side's carry gate loads, so
* the lead is set by those loads alone and follows the step over corners.
xlead1n lead_m start vss vss sky130_fd_pr__nfet_01v8 w={wrn} l={lr} nf=1 ad={0.29*wrn} as={0.29*wrn} pd={2*wrn+0.58} ps={2*wrn+0.58}
xlead1p lead_m start vdd vdd sky130_fd_pr__pfet_01v8 w={wrp} l={lr} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*wrp+0.58} ps={2*wrp+0.58}
xlead2n lead lead_m vss vss sky130_fd_pr__nfet_01v8 w={wrn} l={lr} nf=1 ad={0.29*wrn} as={0.29*wrn} pd={2*wrn+0.58} ps={2*wrn+0.58}
xlead2p lead lead_m vdd vdd sky130_fd_pr__pfet_01v8 w={wrp} l={lr} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*wrp+0.58} ps={2*wrp+0.58}
xlead_c1 vss lead_m vss vss sky130_fd_pr__nfet_01v8 w={wlead} l={lr} nf=1 ad={0.29*wlead} as={0.29*wlead} pd={2*wlead+0.58} ps={2*wlead+0.58}
xlead_c2 vss lead vss vss sky130_fd_pr__nfet_01v8 w={wlead} l={lr} nf=1 ad={0.29*wlead} as={0.29*wlead} pd={2*wlead+0.58} ps={2*wlead+0.58}
xbuf1n stop_m stop vss vss sky130_fd_pr__nfet_01v8 w={wrn} l={lr} nf=1 ad={0.29*wrn} as={0.29*wrn} pd={2*wrn+0.58} ps={2*wrn+0.58}
xbuf1p stop_m stop vdd vdd sky130_fd_pr__pfet_01v8 w={wrp} l={lr} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*wrp+0.58} ps={2*wrp+0.58}
xbuf2n stop_buf stop_m vss vss sky130_fd_pr__nfet_01v8 w={wrn} l={lr} nf=1 ad={0.29*wrn} as={0.29*wrn} pd={2*wrn+0.58} ps={2*wrn+0.58}
xbuf2p stop_buf stop_m vdd vdd sky130_fd_pr__pfet_01v8 w={wrp} l={lr} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*wrp+0.58} ps={2*wrp+0.58}

* TAPS
* Each ring carries the same taps, so that the rings see equal loads and do not pull each other.
xtap_s0n s0b slow0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap_s0p s0b slow0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap_f0n f0b fast0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap_f0p f0b fast0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COINCIDENCE
* The fast edge samples the slow ring. While it lags, it lands in the half period after the slow
* edge; the first one that leads samples the half before, which ends the conversion. So the
* lead plus 127 steps must stay inside half a slow period.
xinv_fd1n fd1 f0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_fd1p fd1 f0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_fd2n fclk fd1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_fd2p fclk fd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_s0bn s0bb s0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_s0bp s0bb s0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xff_hit s0bb fclk hit nothit rstb hit_master vdd vss mon_vro_sdff
* The first catch sets a latch that only reset clears, since the flop goes on sampling.
xnand_lsna caught nothit xnand_ls_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_lsnb xnand_ls_m notcaught vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_lspa caught nothit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_lspb caught notcaught vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_lrna notcaught rstb xnand_lr_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_lrnb xnand_lr_m caught vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_lrpa notcaught rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_lrpb notcaught caught vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ORDER
* started holds whether the slow ring had started when the fast ring did. If not, the
* interval is past the top of the range: the fast ring catches up at once, the count keeps its
* reset value, 127, and over rises.
xinv_leadn leadb lead vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_leadp leadb lead vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlat_n started leadb stop_buf vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlat_p started lead stop_buf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COUNTER
* Ripple count of slow periods in the flops' inverted outputs: reset reads 127 and every slow
* period takes one away. done enters the clock through a flop on the slow ring's falling tap, so
* it never cuts a counting pulse short. Zero and the top flag change a whole period before the
* next counting edge and gate the clock directly.
xff_en done s0bb stopped count_sync rstb en_master vdd vss mon_vro_sdff
* The slow ring stops with s0bb high, so the master would hold the last done through reset and
* its slave would fight the reset pull-up. Reset clears the master as well, since done is low then.
xrst_en en_master rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_cclkna cclkb s0b cclk_m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_cclknb cclk_m1 count_sync cclk_m2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_cclknc cclk_m2 notzero cclk_m3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_cclknd cclk_m3 notop vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_cclkpa cclkb s0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_cclkpb cclkb count_sync vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_cclkpc cclkb notzero vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_cclkpd cclkb notop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_cclkn cclk cclkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_cclkp cclk cclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit0 count0 cclk count0 rstb vdd vss mon_vro_dff
xbit1 count1 count0 count1 rstb vdd vss mon_vro_dff
xbit2 count2 count1 count2 rstb vdd vss mon_vro_dff
xbit3 count3 count2 count3 rstb vdd vss mon_vro_dff
xbit4 count4 count3 count4 rstb vdd vss mon_vro_dff
xbit5 count5 count4 count5 rstb vdd vss mon_vro_dff
xbit6 count6 count5 count6 rstb vdd vss mon_vro_dff

* ZERO
* 1 to 0 moves only bit 0, and notzero must stop the clock before the next slow period:
* two small NOR2s and a NAND3 keep the path short and load bit 0 lightly.
xnor_z01na z01 count0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_z01nb z01 count1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_z01pa xnor_z01_m count0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_z01pb z01 count1 xnor_z01_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_z23na z23 count2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_z23nb z23 count3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_z23pa xnor_z23_m count2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_z23pb z23 count3 xnor_z23_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_z46na z46 count4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_z46nb z46 count5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_z46nc z46 count6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_z46pa z46_m1 count4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_z46pb z46_m2 count5 z46_m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_z46pc z46 count6 z46_m2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_zna notzero z01 xnand_z_m1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_znb xnand_z_m1 z23 xnand_z_m2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_znc xnand_z_m2 z46 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand_zpa notzero z01 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_zpb notzero z23 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_zpc notzero z46 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLAGS
xinv_stn notstarted started vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_stp notstarted started vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_topna notop lead notop_m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_topnb notop_m notstarted vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_toppa notop lead vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_toppb notop notstarted vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_overna over notzero over_m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_overnb over_m notop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_overpa over notzero vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_overpb over notop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_donena done notcaught xnand_done_m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_donenb xnand_done_m notzero vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_donepa done notcaught vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_donepb done notzero vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RING DIVIDER
* One divide-by-16 on the slow ring at chop 0 and on the fast ring at chop 1. Both rings run
* until arm falls, so the logic counts either against the reference after a conversion.
* The stages are the counter's reset flops, because plain toggles left their dynamic nodes
* floating once the rings stopped and drew about 40 uA at idle. The divider is held while
* mon_rst is high, so the logic counts it before the next reset.
xdsel_sn dsel chopb s0b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdsel_sp dsel chop s0b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdsel_fn dsel chop f0b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdsel_fp dsel chopb f0b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_dseln dclk dsel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_dselp dclk dsel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv0 div0 dclk div0 rstb vdd vss mon_vro_dff
xdiv1 div1 div0 div1 rstb vdd vss mon_vro_dff
xdiv2 div2 div1 div2 rstb vdd vss mon_vro_dff
xdiv3 div3 div2 div3 rstb vdd vss mon_vro_dff
xnor_sdivna slow_div div3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_sdivnb slow_div chop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_sdivpa xnor_sdiv_m div3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_sdivpb slow_div chop xnor_sdiv_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_fdivna fast_div div3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_fdivnb fast_div chopb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_fdivpa xnor_fdiv_m div3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_fdivpb fast_div chopb xnor_fdiv_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mon_vro

.subckt mon_vro_sdff d clk q qb rstn m vdd vss
* Static master-slave flop for the coincidence and the count enable: a dynamic flop's output
* dips on every clock edge, which the latch behind it would take as a catch.
xckn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xckp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtm1n m clkb d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtm1p m clk d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xim1n mb m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xim1p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xim2n mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xim2p mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtm2n m clk mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtm2p m clkb mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts1n qb clk mb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xts1p qb clkb mb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xis1n q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xis1p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xis2n sf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis2p sf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts2n qb clkb sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts2p qb clk sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst qb rstn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; q low while reset
.ends mon_vro_sdff

.subckt mon_vro_dff d clk qb rstn vdd vss
* Reset also sets x, so a clock left high after reset cannot flip the output. Stage 2 pulls y
* down faster than stage 3 can start on the precharged y, so the output does not dip on a clock edge.
xs1p1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stage 1 recovers within 50 ps of a window edge
xs1p2 x clk s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n1 x d s1m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n2 s1m rstn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstx x rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n1 y x s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n2 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3p qb y vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; the output must settle within the clock's high phase
xs3n1 qb clk s3a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n2 s3a y s3b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n3 s3b rstn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst qb rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; output high while reset
.ends mon_vro_dff
