Quadrature divider and CML-to-CMOS converters at the lane loads

.include ../spice/quad.sp

.param tper=400p
* The first window opens at 12 ns, when the AC-coupled clock and converter inputs
* (time constants near 1.5 ns) have settled to well under a picosecond of edge error.
.param window_a=12.0n window_b=14.8n window_c=16.4n window_d=18.0n window_e=19.6n

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 20u
rbias vdd ibias 10meg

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

* DIV2 INPUT LOAD, TWO CLOCK GATES AND ITS ROUTE
xmdivcal0 vss ical vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdivcal1 vss ical vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwdivcal ical vss 5f
xmdivcalb0 vss icalb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdivcalb1 vss icalb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwdivcalb icalb vss 5f

.tran 1p 20.4n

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
.meas tran spacing_mid_ps param='max(max(abs(interval_iq_ps-period*0.25e12), abs(interval_qib_ps-period*0.25e12)), max(abs(interval_ibqb_ps-period*0.25e12), abs(interval_qbi_ps-period*0.25e12)))'
.meas tran duty_i_pct param='((fall_i-rise_i) - period*floor((fall_i-rise_i)/period))/period*100'
.meas tran duty_q_pct param='((fall_q-rise_q) - period*floor((fall_q-rise_q)/period))/period*100'
.meas tran duty_ib_pct param='((fall_ib-rise_ib) - period*floor((fall_ib-rise_ib)/period))/period*100'
.meas tran duty_qb_pct param='((fall_qb-rise_qb) - period*floor((fall_qb-rise_qb)/period))/period*100'
.meas tran duty_mid_pct param='max(max(abs(duty_i_pct-50), abs(duty_q_pct-50)), max(abs(duty_ib_pct-50), abs(duty_qb_pct-50)))'
.meas tran isup avg i(vsup) from=window_a to='window_a+4*tper'
.meas tran supply_ma param='-isup*1000'

* TRIM STEPS
* Each trimmed edge is taken against an untrimmed phase in the same window, so a slow
* drift of the divider cancels.
.meas tran rise_i_b when v(i)='vdd/2' td=window_b rise=1
.meas tran rise_q_b when v(q)='vdd/2' td=window_b rise=1
.meas tran rise_ib_b when v(ib)='vdd/2' td=window_b rise=1
.meas tran rise_qb_b when v(qb)='vdd/2' td=window_b rise=1
.meas tran fall_i_b when v(i)='vdd/2' td=window_b fall=1
.meas tran high_i_b param='(fall_i_b-rise_i_b) - tper*floor((fall_i_b-rise_i_b)/tper)'
.meas tran fall_q_b when v(q)='vdd/2' td=window_b fall=1
.meas tran high_q_b param='(fall_q_b-rise_q_b) - tper*floor((fall_q_b-rise_q_b)/tper)'
.meas tran lead_i_b param='(rise_ib_b-rise_i_b) - tper*floor((rise_ib_b-rise_i_b)/tper)'
.meas tran lead_q_b param='(rise_qb_b-rise_q_b) - tper*floor((rise_qb_b-rise_q_b)/tper)'
.meas tran rise_i_c when v(i)='vdd/2' td=window_c rise=1
.meas tran rise_q_c when v(q)='vdd/2' td=window_c rise=1
.meas tran rise_ib_c when v(ib)='vdd/2' td=window_c rise=1
.meas tran rise_qb_c when v(qb)='vdd/2' td=window_c rise=1
.meas tran fall_i_c when v(i)='vdd/2' td=window_c fall=1
.meas tran high_i_c param='(fall_i_c-rise_i_c) - tper*floor((fall_i_c-rise_i_c)/tper)'
.meas tran fall_q_c when v(q)='vdd/2' td=window_c fall=1
.meas tran high_q_c param='(fall_q_c-rise_q_c) - tper*floor((fall_q_c-rise_q_c)/tper)'
.meas tran lead_i_c param='(rise_ib_c-rise_i_c) - tper*floor((rise_ib_c-rise_i_c)/tper)'
.meas tran lead_q_c param='(rise_qb_c-rise_q_c) - tper*floor((rise_qb_c-rise_q_c)/tper)'
.meas tran rise_i_d when v(i)='vdd/2' td=window_d rise=1
.meas tran rise_q_d when v(q)='vdd/2' td=window_d rise=1
.meas tran rise_ib_d when v(ib)='vdd/2' td=window_d rise=1
.meas tran rise_qb_d when v(qb)='vdd/2' td=window_d rise=1
.meas tran fall_i_d when v(i)='vdd/2' td=window_d fall=1
.meas tran high_i_d param='(fall_i_d-rise_i_d) - tper*floor((fall_i_d-rise_i_d)/tper)'
.meas tran fall_q_d when v(q)='vdd/2' td=window_d fall=1
.meas tran high_q_d param='(fall_q_d-rise_q_d) - tper*floor((fall_q_d-rise_q_d)/tper)'
.meas tran lead_i_d param='(rise_ib_d-rise_i_d) - tper*floor((rise_ib_d-rise_i_d)/tper)'
.meas tran lead_q_d param='(rise_qb_d-rise_q_d) - tper*floor((rise_qb_d-rise_q_d)/tper)'
.meas tran rise_i_e when v(i)='vdd/2' td=window_e rise=1
.meas tran rise_q_e when v(q)='vdd/2' td=window_e rise=1
.meas tran rise_ib_e when v(ib)='vdd/2' td=window_e rise=1
.meas tran rise_qb_e when v(qb)='vdd/2' td=window_e rise=1
.meas tran fall_i_e when v(i)='vdd/2' td=window_e fall=1
.meas tran high_i_e param='(fall_i_e-rise_i_e) - tper*floor((fall_i_e-rise_i_e)/tper)'
.meas tran fall_q_e when v(q)='vdd/2' td=window_e fall=1
.meas tran high_q_e param='(fall_q_e-rise_q_e) - tper*floor((fall_q_e-rise_q_e)/tper)'
.meas tran lead_i_e param='(rise_ib_e-rise_i_e) - tper*floor((rise_ib_e-rise_i_e)/tper)'
.meas tran lead_q_e param='(rise_qb_e-rise_q_e) - tper*floor((rise_qb_e-rise_q_e)/tper)'
.meas tran skew_lsb_ps param='(lead_i_b-lead_i_c)/2*1e12'
.meas tran skew_range_ps param='(lead_i_d-lead_i_e)*1e12'
.meas tran duty_lsb_ps param='(high_q_c-high_q_b)/2*1e12'
.meas tran duty_range_ps param='(high_q_e-high_q_d)*1e12'
.meas tran duty_rise_shift_ps param='(lead_q_d-lead_q_e)*1e12'
.meas tran skew_fall_shift_ps param='skew_range_ps + (high_i_e-high_i_d)*1e12'

.control
set num_threads=1
.endc

.end
