.subckt mon_tap i q ib qb en arm sel0 sel1 pol chop start stop vdd vss

* CONTROL
* en, chop, pol and the stop-crossing level each drive 50 to 200 um of switch gates, so they are
* buffered here.
xinv_enn enb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 200 um of switch gates
xinv_enp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xchopnn chop_n chop vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 128 um of crossing-switch gates
xchopnp chop_n chop vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xchoppn chop_p chop_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xchoppp chop_p chop_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xinv_poln polb pol vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 18 selection and crossing gates
xinv_polp polb pol vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xtg_x0n cross_pre polb chop_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_x0p cross_pre pol chop_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_x1n cross_pre pol chop_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_x1p cross_pre polb chop_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_crossn cross cross_pre vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; pol XOR chop, 128 um of gates
xinv_crossp cross cross_pre vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xinv_crossbn crossb cross vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xinv_crossbp crossb cross vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xinv_sel0n sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_sel0p sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_sel1n sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_sel1p sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SELECTION DECODE
* dN is high for sel = N. The start line takes phase sel + pol and the stop line phase sel + 1 - pol,
* so each line's select is dN or its neighbour's, picked by pol.
xnr0_pa nr0_m sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnr0_pb d0 sel0 nr0_m vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnr0_na d0 sel1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr0_nb d0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1_pa nr1_m sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnr1_pb d1 sel0b nr1_m vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnr1_na d1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1_nb d1 sel0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2_pa nr2_m sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnr2_pb d2 sel0 nr2_m vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnr2_na d2 sel1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2_nb d2 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr3_pa nr3_m sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnr3_pb d3 sel0b nr3_m vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnr3_na d3 sel1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr3_nb d3 sel0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_s0an s0 polb d0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_s0ap s0 pol d0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_s0bn s0 pol d3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_s0bp s0 polb d3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_s0n s0_b s0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_s0p s0_b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_t0an t0 polb d3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_t0ap t0 pol d3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_t0bn t0 pol d0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_t0bp t0 polb d0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_t0n t0_b t0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_t0p t0_b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_s1an s1 polb d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_s1ap s1 pol d1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_s1bn s1 pol d0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_s1bp s1 polb d0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_s1n s1_b s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_s1p s1_b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_t1an t1 polb d0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_t1ap t1 pol d0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_t1bn t1 pol d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_t1bp t1 polb d1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_t1n t1_b t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_t1p t1_b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_s2an s2 polb d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_s2ap s2 pol d2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_s2bn s2 pol d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_s2bp s2 polb d1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_s2n s2_b s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_s2p s2_b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_t2an t2 polb d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_t2ap t2 pol d1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_t2bn t2 pol d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_t2bp t2 polb d2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_t2n t2_b t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_t2p t2_b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_s3an s3 polb d3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_s3ap s3 pol d3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_s3bn s3 pol d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_s3bp s3 polb d2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_s3n s3_b s3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_s3p s3_b s3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_t3an t3 polb d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_t3ap t3 pol d2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_t3bn t3 pol d3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_t3bp t3 polb d3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_t3n t3_b t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_t3p t3_b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE CHAIN
* The attenuators' two resistors at four times their width, so gref sits where an attenuator's gate sits
* with its lane at vdd/2 (within 0.4 mV at every corner) and settles within the first 2 ns.
xref_top_on ref_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; four attenuator switches
xr_ref1 ref_top gref vss sky130_fd_pr__res_high_po_5p73 l=24.5
xr_ref2 gref ref_a vss sky130_fd_pr__res_high_po_5p73 l=98
xr_ref3 ref_a ref_b vss sky130_fd_pr__res_high_po_5p73 l=98
xr_ref4 ref_b ref_bot vss sky130_fd_pr__res_high_po_5p73 l=24.5
xref_bot_on ref_bot en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xc_gref gref vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; holds gref against the four reference gates

* BIAS
* The comparators have their own diode: a line that changes selection moves their tails, and on a
* shared gate line that disturbed the preamplifiers' currents for most of a nanosecond.
xbias_on bias_hi enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_bias bias_hi vb vss sky130_fd_pr__res_high_po_1p41 l=16.3 ; 4 kOhm, about 250 uA
xbias_diode vb vb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; a fifth of a preamplifier tail
xbias_off vb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr_biasc bias_hi vbc vss sky130_fd_pr__res_high_po_1p41 l=8.15 ; 500 uA
xbiasc_diode vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbiasc_off vbc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT ATTENUATORS
* Each lane reaches its pair through a compensated divider of a fifth to vdd (24 k over 6 k, 40 fF over
* 60 fF plus the pair's gate), so the gate swings 0.42 V around gref and the common source moves 0.19 V
* (0.9 V with the lane on the gate). The capacitors set the ratio at the edges and the resistors the
* mean. The switch opens with en low, so no current flows idle while the lane sees the same capacitors.
xr_i_in i i_gate vss sky130_fd_pr__res_high_po_1p41 l=98 ; 24 kOhm
xc_i_in i i_gate sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xr_i_up i_gate i_top vss sky130_fd_pr__res_high_po_1p41 l=24.5 ; 6 kOhm
xc_i_up i_gate vdd sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xatt_i_on i_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr_q_in q q_gate vss sky130_fd_pr__res_high_po_1p41 l=98
xc_q_in q q_gate sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xr_q_up q_gate q_top vss sky130_fd_pr__res_high_po_1p41 l=24.5
xc_q_up q_gate vdd sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xatt_q_on q_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr_ib_in ib ib_gate vss sky130_fd_pr__res_high_po_1p41 l=98
xc_ib_in ib ib_gate sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xr_ib_up ib_gate ib_top vss sky130_fd_pr__res_high_po_1p41 l=24.5
xc_ib_up ib_gate vdd sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xatt_ib_on ib_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr_qb_in qb qb_gate vss sky130_fd_pr__res_high_po_1p41 l=98
xc_qb_in qb qb_gate sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xr_qb_up qb_gate qb_top vss sky130_fd_pr__res_high_po_1p41 l=24.5
xc_qb_up qb_gate vdd sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xatt_qb_on qb_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* PREAMPLIFIERS
* The phase device drains p and the reference device n, so n - p is positive while the phase is high.
xpa_i_in i_p i_gate i_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; 1.4 mV sigma, 7 mV at the lane
xpa_i_ref i_n gref i_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xr_i_p vdd i_p vss sky130_fd_pr__res_high_po_5p73 l=6.6 ; 400 Ohm
xr_i_n vdd i_n vss sky130_fd_pr__res_high_po_5p73 l=6.6
xpa_i_tail i_tail vb vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 ; 1.25 mA
xpa_i_off i_tail en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds both devices off while idle, so every lane sees the same load
* The common source follows the gate by about half its swing. The 20 fF from the gate returns the
* charge that the source node takes, so the outputs' common mode does not step with the lane's
* direction, which the later stages would turn into a rise-against-fall delay that chop cannot remove.
xc_i_cm i_gate i_tail sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xpa_q_in q_p q_gate q_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpa_q_ref q_n gref q_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xr_q_p vdd q_p vss sky130_fd_pr__res_high_po_5p73 l=6.6
xr_q_n vdd q_n vss sky130_fd_pr__res_high_po_5p73 l=6.6
xpa_q_tail q_tail vb vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xpa_q_off q_tail en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_q_cm q_gate q_tail sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xpa_ib_in ib_p ib_gate ib_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpa_ib_ref ib_n gref ib_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xr_ib_p vdd ib_p vss sky130_fd_pr__res_high_po_5p73 l=6.6
xr_ib_n vdd ib_n vss sky130_fd_pr__res_high_po_5p73 l=6.6
xpa_ib_tail ib_tail vb vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xpa_ib_off ib_tail en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_ib_cm ib_gate ib_tail sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xpa_qb_in qb_p qb_gate qb_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpa_qb_ref qb_n gref qb_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xr_qb_p vdd qb_p vss sky130_fd_pr__res_high_po_5p73 l=6.6
xr_qb_n vdd qb_n vss sky130_fd_pr__res_high_po_5p73 l=6.6
xpa_qb_tail qb_tail vb vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xpa_qb_off qb_tail en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_qb_cm qb_gate qb_tail sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* CROSSING SWITCHES
* The start pair passes straight with chop 0, the stop pair with pol XOR chop 0.
xcs_i_s1 i_sp chop_p i_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_i_s2 i_sn chop_p i_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_i_s3 i_sp chop_n i_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_i_s4 i_sn chop_n i_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_i_t1 i_tp cross i_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_i_t2 i_tn cross i_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_i_t3 i_tp crossb i_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_i_t4 i_tn crossb i_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_q_s1 q_sp chop_p q_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_q_s2 q_sn chop_p q_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_q_s3 q_sp chop_n q_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_q_s4 q_sn chop_n q_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_q_t1 q_tp cross q_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_q_t2 q_tn cross q_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_q_t3 q_tp crossb q_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_q_t4 q_tn crossb q_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_ib_s1 ib_sp chop_p ib_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_ib_s2 ib_sn chop_p ib_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_ib_s3 ib_sp chop_n ib_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_ib_s4 ib_sn chop_n ib_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_ib_t1 ib_tp cross ib_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_ib_t2 ib_tn cross ib_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_ib_t3 ib_tp crossb ib_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_ib_t4 ib_tn crossb ib_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_qb_s1 qb_sp chop_p qb_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_qb_s2 qb_sn chop_p qb_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_qb_s3 qb_sp chop_n qb_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_qb_s4 qb_sn chop_n qb_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_qb_t1 qb_tp cross qb_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_qb_t2 qb_tn cross qb_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_qb_t3 qb_tp crossb qb_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs_qb_t4 qb_tn crossb qb_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MULTIPLEXERS
xmx_i_sp line_sp s0_b i_sp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_i_sn line_sn s0_b i_sn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_i_tp line_tp t0_b i_tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_i_tn line_tn t0_b i_tn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_q_sp line_sp s1_b q_sp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_q_sn line_sn s1_b q_sn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_q_tp line_tp t1_b q_tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_q_tn line_tn t1_b q_tn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_ib_sp line_sp s2_b ib_sp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_ib_sn line_sn s2_b ib_sn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_ib_tp line_tp t2_b ib_tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_ib_tn line_tn t2_b ib_tn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_qb_sp line_sp s3_b qb_sp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_qb_sn line_sn s3_b qb_sn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_qb_tp line_tp t3_b qb_tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx_qb_tn line_tn t3_b qb_tn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_line_sp line_sp vss 4f ; lines to the comparators
cw_line_sn line_sn vss 4f
cw_line_tp line_tp vss 4f
cw_line_tn line_tn vss 4f

* COMPARATORS AND RESTORING INVERSION
xcmp_start line_sp line_sn vbc start_cmp vdd vss mon_tap_cmp
xcmp_stop line_tp line_tn vbc stop_cmp vdd vss mon_tap_cmp
xrs_start start_cmp chop_p chop_n start_edge vdd vss mon_tap_restore
xrs_stop stop_cmp chop_p chop_n stop_edge vdd vss mon_tap_restore

* PAIRING
* arm is retimed on the start phase's falling edge, which leaves the flop 200 ps to settle before
* the start edge that it enables. The start and stop flops, released together, then take the
* start edge and the stop edge after it.
xinv_sclkn start_fall start_edge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_sclkp start_fall start_edge vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_pclkn stop_fall stop_edge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy, loads the stop line like the start line
xinv_pclkp stop_fall stop_edge vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xff_arm arm start_fall armb arm vdd vss mon_tap_dff
xinv_armn armr armb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_armp armr armb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xff_start armr start_edge startb arm vdd vss mon_tap_dff
xff_stop armr stop_edge stopb arm vdd vss mon_tap_dff
xinv_startn start startb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_startp start startb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_stopn stop stopb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_stopp stop stopb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mon_tap

.subckt mon_tap_cmp inp inn vb out vdd vss
* FIRST STAGE
* Takes the lines at about 1.55 V and hands the second stage a common mode near 1.2 V.
xpa1_p fn inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpa1_n fp inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtail1 tail1 vb vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; twice the bias diode, 1 mA
xr1_p vdd fp vss sky130_fd_pr__res_high_po_1p41 l=7 ; 1.8 kOhm
xr1_n vdd fn vss sky130_fd_pr__res_high_po_1p41 l=7
* SECOND STAGE
xpa2_p gn fp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpa2_n gp fn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtail2 tail2 vb vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; four times the bias diode, 2 mA
xr2_p vdd gp vss sky130_fd_pr__res_high_po_1p41 l=4 ; 1.1 kOhm, outputs swing about 1 V below vdd
xr2_n vdd gn vss sky130_fd_pr__res_high_po_1p41 l=4
* THIRD STAGE
* A mirror-loaded stage turns the difference into one rail-to-rail node whose threshold follows the
* stage itself. A single inverter on one resistor-loaded output had its threshold 0.3 V off the
* middle at ss, -40 C and passed 70 ps of a 200 ps half period.
xpa3_d mir gp tail3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpa3_o ho gn tail3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtail3 tail3 vb vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmir_d mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmir_o ho mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* OUTPUT
xinv_o1n out_b ho vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_o1p out_b ho vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_o2n out out_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_o2p out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mon_tap_cmp

.subckt mon_tap_restore in chop chopb out vdd vss
xinv_inn in_b in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_inp in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_keepn mid chopb in_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_keepp mid chop in_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg_flipn mid chop in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_flipp mid chopb in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_outn out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_outp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mon_tap_restore

.subckt mon_tap_dff d clk qb rstn vdd vss
* Reset also sets x, so a flop reset in the middle of a clock cycle cannot fire when reset ends.
xs1p1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p2 x clk s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n1 x d s1m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1n2 s1m rstn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstx x rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n1 y x s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n2 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n1 qb clk s3a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n2 s3a y s3b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n3 s3b rstn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst qb rstn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output high (q low) while disarmed
.ends mon_tap_dff
