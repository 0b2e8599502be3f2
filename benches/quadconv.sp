Quadrature divider and CML-to-CMOS converters at the lane loads

.include ../spice/quad.sp
.include ../spice/div2.sp
.include ../spice/tspc8.sp

.param tper=400p
* The first window opens at 12 ns, when the AC-coupled clock and converter inputs
* (time constants near 1 and 3 ns) have settled to well under a picosecond of edge error.
.param window_a=12.0n window_b=14.8n window_c=16.4n window_d=18.0n window_e=19.6n

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 22.5u  $ the bias cell's quad output
rbias vdd ibias 10meg
ibiasdiv vdd ibias_div 20u
rbiasdiv vdd ibias_div 10meg

* CLOCK, CML LEVELS BEHIND 50 OHM
vclkp srcp 0 pulse({vdd-0.45} {vdd} 0 40p 40p 60p 200p)
vclkn srcn 0 pulse({vdd} {vdd-0.45} 0 40p 40p 60p 200p)
rclkp srcp clkp 50
rclkn srcn clkn 50

* TRIM CODES
* Code 32 everywhere in the first window. skew_i and duty_q then step through
* 31, 33, 0 and 63, one code a window.
vbithi bithi 0 {vdd}
vskew_i0 src_skew_i0 0 pwl(0 0 14.20n 0 14.22n {vdd} 15.80n {vdd} 15.82n {vdd} 17.40n {vdd} 17.42n 0 19.00n 0 19.02n {vdd})
rskew_i0 src_skew_i0 skew_i0 1k
vskew_i1 src_skew_i1 0 pwl(0 0 14.20n 0 14.22n {vdd} 15.80n {vdd} 15.82n 0 17.40n 0 17.42n 0 19.00n 0 19.02n {vdd})
rskew_i1 src_skew_i1 skew_i1 1k
vskew_i2 src_skew_i2 0 pwl(0 0 14.20n 0 14.22n {vdd} 15.80n {vdd} 15.82n 0 17.40n 0 17.42n 0 19.00n 0 19.02n {vdd})
rskew_i2 src_skew_i2 skew_i2 1k
vskew_i3 src_skew_i3 0 pwl(0 0 14.20n 0 14.22n {vdd} 15.80n {vdd} 15.82n 0 17.40n 0 17.42n 0 19.00n 0 19.02n {vdd})
rskew_i3 src_skew_i3 skew_i3 1k
vskew_i4 src_skew_i4 0 pwl(0 0 14.20n 0 14.22n {vdd} 15.80n {vdd} 15.82n 0 17.40n 0 17.42n 0 19.00n 0 19.02n {vdd})
rskew_i4 src_skew_i4 skew_i4 1k
vskew_i5 src_skew_i5 0 pwl(0 {vdd} 14.20n {vdd} 14.22n 0 15.80n 0 15.82n {vdd} 17.40n {vdd} 17.42n 0 19.00n 0 19.02n {vdd})
rskew_i5 src_skew_i5 skew_i5 1k
rskew_q0 0 skew_q0 1k
rskew_q1 0 skew_q1 1k
rskew_q2 0 skew_q2 1k
rskew_q3 0 skew_q3 1k
rskew_q4 0 skew_q4 1k
rskew_q5 bithi skew_q5 1k
rskew_ib0 0 skew_ib0 1k
rskew_ib1 0 skew_ib1 1k
rskew_ib2 0 skew_ib2 1k
rskew_ib3 0 skew_ib3 1k
rskew_ib4 0 skew_ib4 1k
rskew_ib5 bithi skew_ib5 1k
rskew_qb0 0 skew_qb0 1k
rskew_qb1 0 skew_qb1 1k
rskew_qb2 0 skew_qb2 1k
rskew_qb3 0 skew_qb3 1k
rskew_qb4 0 skew_qb4 1k
rskew_qb5 bithi skew_qb5 1k
rduty_i0 0 duty_i0 1k
rduty_i1 0 duty_i1 1k
rduty_i2 0 duty_i2 1k
rduty_i3 0 duty_i3 1k
rduty_i4 0 duty_i4 1k
rduty_i5 bithi duty_i5 1k
vduty_q0 src_duty_q0 0 pwl(0 0 14.20n 0 14.22n {vdd} 15.80n {vdd} 15.82n {vdd} 17.40n {vdd} 17.42n 0 19.00n 0 19.02n {vdd})
rduty_q0 src_duty_q0 duty_q0 1k
vduty_q1 src_duty_q1 0 pwl(0 0 14.20n 0 14.22n {vdd} 15.80n {vdd} 15.82n 0 17.40n 0 17.42n 0 19.00n 0 19.02n {vdd})
rduty_q1 src_duty_q1 duty_q1 1k
vduty_q2 src_duty_q2 0 pwl(0 0 14.20n 0 14.22n {vdd} 15.80n {vdd} 15.82n 0 17.40n 0 17.42n 0 19.00n 0 19.02n {vdd})
rduty_q2 src_duty_q2 duty_q2 1k
vduty_q3 src_duty_q3 0 pwl(0 0 14.20n 0 14.22n {vdd} 15.80n {vdd} 15.82n 0 17.40n 0 17.42n 0 19.00n 0 19.02n {vdd})
rduty_q3 src_duty_q3 duty_q3 1k
vduty_q4 src_duty_q4 0 pwl(0 0 14.20n 0 14.22n {vdd} 15.80n {vdd} 15.82n 0 17.40n 0 17.42n 0 19.00n 0 19.02n {vdd})
rduty_q4 src_duty_q4 duty_q4 1k
vduty_q5 src_duty_q5 0 pwl(0 {vdd} 14.20n {vdd} 14.22n 0 15.80n 0 15.82n {vdd} 17.40n {vdd} 17.42n 0 19.00n 0 19.02n {vdd})
rduty_q5 src_duty_q5 duty_q5 1k
rduty_ib0 0 duty_ib0 1k
rduty_ib1 0 duty_ib1 1k
rduty_ib2 0 duty_ib2 1k
rduty_ib3 0 duty_ib3 1k
rduty_ib4 0 duty_ib4 1k
rduty_ib5 bithi duty_ib5 1k
rduty_qb0 0 duty_qb0 1k
rduty_qb1 0 duty_qb1 1k
rduty_qb2 0 duty_qb2 1k
rduty_qb3 0 duty_qb3 1k
rduty_qb4 0 duty_qb4 1k
rduty_qb5 bithi duty_qb5 1k

* DEVICE UNDER TEST
xquad clkp clkn i q ib qb ical icalb skew_i0 skew_i1 skew_i2 skew_i3 skew_i4 skew_i5 skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5 skew_ib0 skew_ib1 skew_ib2 skew_ib3 skew_ib4 skew_ib5 skew_qb0 skew_qb1 skew_qb2 skew_qb3 skew_qb4 skew_qb5 duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5 duty_ib0 duty_ib1 duty_ib2 duty_ib3 duty_ib4 duty_ib5 duty_qb0 duty_qb1 duty_qb2 duty_qb3 duty_qb4 duty_qb5 ibias vdd vss quad

* LANE LOADS, 200 FF EACH
xcloadi i vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcloadq q vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcloadib ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcloadqb qb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* FEEDBACK DIVIDER ON ICAL AND ICALB
xdiv ical icalb div_out ibias_div vdd vss div2
xtspc div_out fb vdd vss tspc8
cwdivcal ical vss 5f  $ route to div2
cwdivcalb icalb vss 5f
cfb fb vss 10f  $ PFD input and route

* START STATE
* A noiseless simulation of a symmetric latch pair can rest at its balanced point, so the
* quad, its div2 copy and div2 start from one definite state.
.ic v(ical)={vdd} v(icalb)={vdd-0.45}
.ic v(xquad.xdummy.mp)={vdd} v(xquad.xdummy.mn)={vdd-0.45} v(xquad.xdummy.sp)={vdd} v(xquad.xdummy.sn)={vdd-0.45}
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.45} v(xdiv.sp)={vdd} v(xdiv.sn)={vdd-0.45}

* 200 points an output cycle, since the trim steps are a fraction of a picosecond
.options method=trap
.tran 2p 20.4n 0 2p

* FREQUENCY AND SPACING AT CODE 32
.meas tran t4per trig v(i) val='vdd/2' td=window_a rise=1 targ v(i) val='vdd/2' td=window_a rise=5
.meas tran f_i_ghz param='4/t4per/1e9'
.meas tran period param='t4per/4'
.meas tran rise_i when v(i)='vdd/2' td=window_a rise=1
.meas tran fall_i when v(i)='vdd/2' td=window_a fall=1
.meas tran rise_q when v(q)='vdd/2' td=window_a rise=1
.meas tran fall_q when v(q)='vdd/2' td=window_a fall=1
.meas tran rise_ib when v(ib)='vdd/2' td=window_a rise=1
.meas tran fall_ib when v(ib)='vdd/2' td=window_a fall=1
.meas tran rise_qb when v(qb)='vdd/2' td=window_a rise=1
.meas tran fall_qb when v(qb)='vdd/2' td=window_a fall=1
.meas tran interval_iq_ps param='((rise_q-rise_i) - period*floor((rise_q-rise_i)/period))*1e12'
.meas tran interval_qib_ps param='((rise_ib-rise_q) - period*floor((rise_ib-rise_q)/period))*1e12'
.meas tran interval_ibqb_ps param='((rise_qb-rise_ib) - period*floor((rise_qb-rise_ib)/period))*1e12'
.meas tran interval_qbi_ps param='((rise_i-rise_qb) - period*floor((rise_i-rise_qb)/period))*1e12'
.meas tran iq_skew_ps param='interval_iq_ps-period*0.25e12'
.meas tran spacing_mid_ps param='max(max(abs(interval_iq_ps-period*0.25e12), abs(interval_qib_ps-period*0.25e12)), max(abs(interval_ibqb_ps-period*0.25e12), abs(interval_qbi_ps-period*0.25e12)))'
.meas tran duty_i_pct param='((fall_i-rise_i) - period*floor((fall_i-rise_i)/period))/period*100'
.meas tran duty_q_pct param='((fall_q-rise_q) - period*floor((fall_q-rise_q)/period))/period*100'
.meas tran duty_ib_pct param='((fall_ib-rise_ib) - period*floor((fall_ib-rise_ib)/period))/period*100'
.meas tran duty_qb_pct param='((fall_qb-rise_qb) - period*floor((fall_qb-rise_qb)/period))/period*100'
.meas tran duty_mid_pct param='max(max(abs(duty_i_pct-50), abs(duty_q_pct-50)), max(abs(duty_ib_pct-50), abs(duty_qb_pct-50)))'
.meas tran duty_offset_ps param='(duty_q_pct-50)/100*period*1e12'
.meas tran isup avg i(vsup) from=window_a to='window_a+4*tper'
.meas tran supply_ma param='-isup*1000'

* TRIM STEPS
* Each trimmed edge is timed against an untrimmed phase in the same window, so a slow
* drift of the divider cancels. The gaps are taken modulo the period and sit near 100 or
* 200 ps (I rise to Ib rise, I fall to Qb rise, Q rise to Qb rise, Ib rise to Q fall), so
* none wraps over the trims' reach. A shift is the edge's move from code 32, positive
* when the edge comes later.
.meas tran ri_a when v(i)='vdd/2' td=window_a rise=2
.meas tran fi_a when v(i)='vdd/2' td=window_a fall=2
.meas tran rib_a when v(ib)='vdd/2' td=window_a rise=2
.meas tran rqb_a when v(qb)='vdd/2' td=window_a rise=2
.meas tran rq_a when v(q)='vdd/2' td=window_a rise=2
.meas tran fq_a when v(q)='vdd/2' td=window_a fall=2
.meas tran ilead_a param='(((rib_a)-(ri_a)) - period*floor(((rib_a)-(ri_a))/period))'
.meas tran ifall_a param='(((rqb_a)-(fi_a)) - period*floor(((rqb_a)-(fi_a))/period))'
.meas tran qlead_a param='(((rqb_a)-(rq_a)) - period*floor(((rqb_a)-(rq_a))/period))'
.meas tran qfall_a param='(((fq_a)-(rib_a)) - period*floor(((fq_a)-(rib_a))/period))'
.meas tran ri_b when v(i)='vdd/2' td=window_b rise=2
.meas tran fi_b when v(i)='vdd/2' td=window_b fall=2
.meas tran rib_b when v(ib)='vdd/2' td=window_b rise=2
.meas tran rqb_b when v(qb)='vdd/2' td=window_b rise=2
.meas tran rq_b when v(q)='vdd/2' td=window_b rise=2
.meas tran fq_b when v(q)='vdd/2' td=window_b fall=2
.meas tran ilead_b param='(((rib_b)-(ri_b)) - period*floor(((rib_b)-(ri_b))/period))'
.meas tran ifall_b param='(((rqb_b)-(fi_b)) - period*floor(((rqb_b)-(fi_b))/period))'
.meas tran qlead_b param='(((rqb_b)-(rq_b)) - period*floor(((rqb_b)-(rq_b))/period))'
.meas tran qfall_b param='(((fq_b)-(rib_b)) - period*floor(((fq_b)-(rib_b))/period))'
.meas tran ri_c when v(i)='vdd/2' td=window_c rise=2
.meas tran fi_c when v(i)='vdd/2' td=window_c fall=2
.meas tran rib_c when v(ib)='vdd/2' td=window_c rise=2
.meas tran rqb_c when v(qb)='vdd/2' td=window_c rise=2
.meas tran rq_c when v(q)='vdd/2' td=window_c rise=2
.meas tran fq_c when v(q)='vdd/2' td=window_c fall=2
.meas tran ilead_c param='(((rib_c)-(ri_c)) - period*floor(((rib_c)-(ri_c))/period))'
.meas tran ifall_c param='(((rqb_c)-(fi_c)) - period*floor(((rqb_c)-(fi_c))/period))'
.meas tran qlead_c param='(((rqb_c)-(rq_c)) - period*floor(((rqb_c)-(rq_c))/period))'
.meas tran qfall_c param='(((fq_c)-(rib_c)) - period*floor(((fq_c)-(rib_c))/period))'
.meas tran ri_d when v(i)='vdd/2' td=window_d rise=2
.meas tran fi_d when v(i)='vdd/2' td=window_d fall=2
.meas tran rib_d when v(ib)='vdd/2' td=window_d rise=2
.meas tran rqb_d when v(qb)='vdd/2' td=window_d rise=2
.meas tran rq_d when v(q)='vdd/2' td=window_d rise=2
.meas tran fq_d when v(q)='vdd/2' td=window_d fall=2
.meas tran ilead_d param='(((rib_d)-(ri_d)) - period*floor(((rib_d)-(ri_d))/period))'
.meas tran ifall_d param='(((rqb_d)-(fi_d)) - period*floor(((rqb_d)-(fi_d))/period))'
.meas tran qlead_d param='(((rqb_d)-(rq_d)) - period*floor(((rqb_d)-(rq_d))/period))'
.meas tran qfall_d param='(((fq_d)-(rib_d)) - period*floor(((fq_d)-(rib_d))/period))'
.meas tran ri_e when v(i)='vdd/2' td=window_e rise=2
.meas tran fi_e when v(i)='vdd/2' td=window_e fall=2
.meas tran rib_e when v(ib)='vdd/2' td=window_e rise=2
.meas tran rqb_e when v(qb)='vdd/2' td=window_e rise=2
.meas tran rq_e when v(q)='vdd/2' td=window_e rise=2
.meas tran fq_e when v(q)='vdd/2' td=window_e fall=2
.meas tran ilead_e param='(((rib_e)-(ri_e)) - period*floor(((rib_e)-(ri_e))/period))'
.meas tran ifall_e param='(((rqb_e)-(fi_e)) - period*floor(((rqb_e)-(fi_e))/period))'
.meas tran qlead_e param='(((rqb_e)-(rq_e)) - period*floor(((rqb_e)-(rq_e))/period))'
.meas tran qfall_e param='(((fq_e)-(rib_e)) - period*floor(((fq_e)-(rib_e))/period))'

* skew on I, codes 31 (b), 33 (c), 0 (d) and 63 (e)
.meas tran skew_rise_31_ps param='(ilead_a-ilead_b)*1e12'
.meas tran skew_rise_33_ps param='(ilead_a-ilead_c)*1e12'
.meas tran skew_rise_0_ps param='(ilead_a-ilead_d)*1e12'
.meas tran skew_rise_63_ps param='(ilead_a-ilead_e)*1e12'
.meas tran skew_fall_0_ps param='(ifall_a-ifall_d)*1e12'
.meas tran skew_fall_63_ps param='(ifall_a-ifall_e)*1e12'
.meas tran skew_lsb_ps param='(skew_rise_33_ps-skew_rise_31_ps)/2'
.meas tran skew_range_ps param='skew_rise_63_ps-skew_rise_0_ps'
.meas tran skew_fall_shift_ps param='skew_fall_63_ps-skew_fall_0_ps'

* duty on Q, same codes
.meas tran duty_fall_31_ps param='(qfall_b-qfall_a)*1e12'
.meas tran duty_fall_33_ps param='(qfall_c-qfall_a)*1e12'
.meas tran duty_fall_0_ps param='(qfall_d-qfall_a)*1e12'
.meas tran duty_fall_63_ps param='(qfall_e-qfall_a)*1e12'
.meas tran duty_rise_0_ps param='(qlead_a-qlead_d)*1e12'
.meas tran duty_rise_63_ps param='(qlead_a-qlead_e)*1e12'
.meas tran duty_lsb_ps param='(duty_fall_33_ps-duty_fall_31_ps)/2'
.meas tran duty_range_ps param='duty_fall_63_ps-duty_rise_63_ps-duty_fall_0_ps+duty_rise_0_ps'
.meas tran duty_rise_shift_ps param='duty_rise_63_ps-duty_rise_0_ps'

* DUTY RANGE MARGIN
* The high time must be trimmable by the code-32 offset plus three sigma of converter
* mismatch either way, with a third of the reach to spare. Three sigma of the high time is
* 9.6 ps at tt and 20.7 ps at ss over 16 fixed-seed mismatch samples of one drawn converter,
* extracted and driven by the quad's own latch waveforms at that corner. The ss figure is
* taken below 1.75 V and the tt figure above, so ff uses tt's.
.param duty_mismatch_ps={vdd < 1.75 ? 20.7 : 9.6}
.meas tran duty_reach_down_ps param='duty_rise_0_ps-duty_fall_0_ps'
.meas tran duty_reach_up_ps param='duty_fall_63_ps-duty_rise_63_ps'
.meas tran duty_range_margin param='min(1-(duty_offset_ps+duty_mismatch_ps)/duty_reach_down_ps, 1-(duty_mismatch_ps-duty_offset_ps)/duty_reach_up_ps)'
.meas tran duty_range_margin_nominal param='min(1-max(duty_offset_ps,0)/duty_reach_down_ps, 1-max(-duty_offset_ps,0)/duty_reach_up_ps)'

.control
set num_threads=1
.endc

.end
