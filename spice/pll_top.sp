.subckt pll_top ref iref en preset band0 band1 band2 band3
+ skew_i0 skew_i1 skew_i2 skew_i3 skew_i4 skew_i5 skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5
+ skew_ib0 skew_ib1 skew_ib2 skew_ib3 skew_ib4 skew_ib5 skew_qb0 skew_qb1 skew_qb2 skew_qb3 skew_qb4
+ skew_qb5
+ duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5
+ duty_ib0 duty_ib1 duty_ib2 duty_ib3 duty_ib4 duty_ib5 duty_qb0 duty_qb1 duty_qb2 duty_qb3 duty_qb4
+ duty_qb5
+ i q ib qb phase_slip vc_low vc_high fb_out vdd vss

* BIAS
xbias iref en ib_cp ib_vco ib_buf ib_quad ib_div ib_mon vdd vss bias

* PHASE DETECTOR, PUMP AND FILTER
xpfd ref fb up upb dn dnb phase_slip vdd vss pfd
xcp up upb dn dnb vctrl preset vc_low vc_high ib_cp vdd vss cp
xlf vctrl vss lf

* OSCILLATOR
xvco outp outn ct vctrl band0 band1 band2 band3 en ib_vco vdd vss vco
xcoil outp outn ct vss coil
xvcobuf outp outn clkp clkn ib_buf vdd vss vcobuf

* QUADRATURE DIVIDER AND CONVERTERS
xquad clkp clkn i q ib qb ical icalb
+ skew_i0 skew_i1 skew_i2 skew_i3 skew_i4 skew_i5 skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5
+ skew_ib0 skew_ib1 skew_ib2 skew_ib3 skew_ib4 skew_ib5 skew_qb0 skew_qb1 skew_qb2 skew_qb3 skew_qb4
+ skew_qb5
+ duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5
+ duty_ib0 duty_ib1 duty_ib2 duty_ib3 duty_ib4 duty_ib5 duty_qb0 duty_qb1 duty_qb2 duty_qb3 duty_qb4
+ duty_qb5
+ ib_quad vdd vss quad

* FEEDBACK DIVIDERS
xdiv2 ical icalb div1250 ib_div vdd vss div2
xtspc8 div1250 fb vdd vss tspc8

* FEEDBACK TO THE LOGIC
* fb leaves through its own buffer, so the pfd's input keeps its load whatever the logic's wiring.
xmfb1n fbb fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 2 fF on fb
xmfb1p fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfb2n fb_out fbb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 25 fF of route and logic input, 150 ps behind fb at tt
xmfb2p fb_out fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
* Estimates until the loop is drawn: pump outputs to the filter, fb across the block.
cw_vctrl vctrl vss 20f
cw_fb fb vss 15f
cw_clk1 clkp vss 10f
cw_clk2 clkn vss 10f
.ends pll_top
