* proquad supply power with the monitor idle
.include ../spice/pll_top.sp
.include ../spice/proquad.sp

* band 7 holds 5.0 GHz at tt
vsupply vdd 0 {vdd}
iiref vdd iref 20u
riref vdd iref 10meg
vref ref_drv 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
rref ref_drv ref 100

* CODES
v_en en_drv 0 {vdd}
r_en en_drv en 1k
v_preset preset_drv 0 {0}
r_preset preset_drv preset 1k
v_band0 band0_drv 0 {vdd}
r_band0 band0_drv band0 1k
v_band1 band1_drv 0 {vdd}
r_band1 band1_drv band1 1k
v_band2 band2_drv 0 {vdd}
r_band2 band2_drv band2 1k
v_band3 band3_drv 0 {0}
r_band3 band3_drv band3 1k
v_skew_i0 skew_i0_drv 0 {0}
r_skew_i0 skew_i0_drv skew_i0 1k
v_skew_i1 skew_i1_drv 0 {0}
r_skew_i1 skew_i1_drv skew_i1 1k
v_skew_i2 skew_i2_drv 0 {0}
r_skew_i2 skew_i2_drv skew_i2 1k
v_skew_i3 skew_i3_drv 0 {0}
r_skew_i3 skew_i3_drv skew_i3 1k
v_skew_i4 skew_i4_drv 0 {0}
r_skew_i4 skew_i4_drv skew_i4 1k
v_skew_i5 skew_i5_drv 0 {vdd}
r_skew_i5 skew_i5_drv skew_i5 1k
v_skew_q0 skew_q0_drv 0 {0}
r_skew_q0 skew_q0_drv skew_q0 1k
v_skew_q1 skew_q1_drv 0 {0}
r_skew_q1 skew_q1_drv skew_q1 1k
v_skew_q2 skew_q2_drv 0 {0}
r_skew_q2 skew_q2_drv skew_q2 1k
v_skew_q3 skew_q3_drv 0 {0}
r_skew_q3 skew_q3_drv skew_q3 1k
v_skew_q4 skew_q4_drv 0 {0}
r_skew_q4 skew_q4_drv skew_q4 1k
v_skew_q5 skew_q5_drv 0 {vdd}
r_skew_q5 skew_q5_drv skew_q5 1k
v_skew_ib0 skew_ib0_drv 0 {0}
r_skew_ib0 skew_ib0_drv skew_ib0 1k
v_skew_ib1 skew_ib1_drv 0 {0}
r_skew_ib1 skew_ib1_drv skew_ib1 1k
v_skew_ib2 skew_ib2_drv 0 {0}
r_skew_ib2 skew_ib2_drv skew_ib2 1k
v_skew_ib3 skew_ib3_drv 0 {0}
r_skew_ib3 skew_ib3_drv skew_ib3 1k
v_skew_ib4 skew_ib4_drv 0 {0}
r_skew_ib4 skew_ib4_drv skew_ib4 1k
v_skew_ib5 skew_ib5_drv 0 {vdd}
r_skew_ib5 skew_ib5_drv skew_ib5 1k
v_skew_qb0 skew_qb0_drv 0 {0}
r_skew_qb0 skew_qb0_drv skew_qb0 1k
v_skew_qb1 skew_qb1_drv 0 {0}
r_skew_qb1 skew_qb1_drv skew_qb1 1k
v_skew_qb2 skew_qb2_drv 0 {0}
r_skew_qb2 skew_qb2_drv skew_qb2 1k
v_skew_qb3 skew_qb3_drv 0 {0}
r_skew_qb3 skew_qb3_drv skew_qb3 1k
v_skew_qb4 skew_qb4_drv 0 {0}
r_skew_qb4 skew_qb4_drv skew_qb4 1k
v_skew_qb5 skew_qb5_drv 0 {vdd}
r_skew_qb5 skew_qb5_drv skew_qb5 1k
v_duty_i0 duty_i0_drv 0 {0}
r_duty_i0 duty_i0_drv duty_i0 1k
v_duty_i1 duty_i1_drv 0 {0}
r_duty_i1 duty_i1_drv duty_i1 1k
v_duty_i2 duty_i2_drv 0 {0}
r_duty_i2 duty_i2_drv duty_i2 1k
v_duty_i3 duty_i3_drv 0 {0}
r_duty_i3 duty_i3_drv duty_i3 1k
v_duty_i4 duty_i4_drv 0 {0}
r_duty_i4 duty_i4_drv duty_i4 1k
v_duty_i5 duty_i5_drv 0 {vdd}
r_duty_i5 duty_i5_drv duty_i5 1k
v_duty_q0 duty_q0_drv 0 {0}
r_duty_q0 duty_q0_drv duty_q0 1k
v_duty_q1 duty_q1_drv 0 {0}
r_duty_q1 duty_q1_drv duty_q1 1k
v_duty_q2 duty_q2_drv 0 {0}
r_duty_q2 duty_q2_drv duty_q2 1k
v_duty_q3 duty_q3_drv 0 {0}
r_duty_q3 duty_q3_drv duty_q3 1k
v_duty_q4 duty_q4_drv 0 {0}
r_duty_q4 duty_q4_drv duty_q4 1k
v_duty_q5 duty_q5_drv 0 {vdd}
r_duty_q5 duty_q5_drv duty_q5 1k
v_duty_ib0 duty_ib0_drv 0 {0}
r_duty_ib0 duty_ib0_drv duty_ib0 1k
v_duty_ib1 duty_ib1_drv 0 {0}
r_duty_ib1 duty_ib1_drv duty_ib1 1k
v_duty_ib2 duty_ib2_drv 0 {0}
r_duty_ib2 duty_ib2_drv duty_ib2 1k
v_duty_ib3 duty_ib3_drv 0 {0}
r_duty_ib3 duty_ib3_drv duty_ib3 1k
v_duty_ib4 duty_ib4_drv 0 {0}
r_duty_ib4 duty_ib4_drv duty_ib4 1k
v_duty_ib5 duty_ib5_drv 0 {vdd}
r_duty_ib5 duty_ib5_drv duty_ib5 1k
v_duty_qb0 duty_qb0_drv 0 {0}
r_duty_qb0 duty_qb0_drv duty_qb0 1k
v_duty_qb1 duty_qb1_drv 0 {0}
r_duty_qb1 duty_qb1_drv duty_qb1 1k
v_duty_qb2 duty_qb2_drv 0 {0}
r_duty_qb2 duty_qb2_drv duty_qb2 1k
v_duty_qb3 duty_qb3_drv 0 {0}
r_duty_qb3 duty_qb3_drv duty_qb3 1k
v_duty_qb4 duty_qb4_drv 0 {0}
r_duty_qb4 duty_qb4_drv duty_qb4 1k
v_duty_qb5 duty_qb5_drv 0 {vdd}
r_duty_qb5 duty_qb5_drv duty_qb5 1k

* MONITOR IDLE
v_mon_en mon_en_drv 0 {0}
r_mon_en mon_en_drv mon_en 1k
v_mon_arm mon_arm_drv 0 {0}
r_mon_arm mon_arm_drv mon_arm 1k
v_mon_sel0 mon_sel0_drv 0 {0}
r_mon_sel0 mon_sel0_drv mon_sel0 1k
v_mon_sel1 mon_sel1_drv 0 {0}
r_mon_sel1 mon_sel1_drv mon_sel1 1k
v_mon_pol mon_pol_drv 0 {0}
r_mon_pol mon_pol_drv mon_pol 1k
v_mon_chop mon_chop_drv 0 {0}
r_mon_chop mon_chop_drv mon_chop 1k
v_mon_code0 mon_code0_drv 0 {0}
r_mon_code0 mon_code0_drv mon_code0 1k
v_mon_code1 mon_code1_drv 0 {0}
r_mon_code1 mon_code1_drv mon_code1 1k
v_mon_code2 mon_code2_drv 0 {0}
r_mon_code2 mon_code2_drv mon_code2 1k
v_mon_code3 mon_code3_drv 0 {0}
r_mon_code3 mon_code3_drv mon_code3 1k
v_mon_code4 mon_code4_drv 0 {0}
r_mon_code4 mon_code4_drv mon_code4 1k
v_mon_code5 mon_code5_drv 0 {0}
r_mon_code5 mon_code5_drv mon_code5 1k
v_mon_code6 mon_code6_drv 0 {0}
r_mon_code6 mon_code6_drv mon_code6 1k
v_mon_bypass mon_bypass_drv 0 {0}
r_mon_bypass mon_bypass_drv mon_bypass 1k
v_mon_zero mon_zero_drv 0 {0}
r_mon_zero mon_zero_drv mon_zero 1k
v_mon_trim0 mon_trim0_drv 0 {0}
r_mon_trim0 mon_trim0_drv mon_trim0 1k
v_mon_trim1 mon_trim1_drv 0 {0}
r_mon_trim1 mon_trim1_drv mon_trim1 1k
v_mon_trim2 mon_trim2_drv 0 {0}
r_mon_trim2 mon_trim2_drv mon_trim2 1k
v_mon_trim3 mon_trim3_drv 0 {0}
r_mon_trim3 mon_trim3_drv mon_trim3 1k
v_mon_trim4 mon_trim4_drv 0 {0}
r_mon_trim4 mon_trim4_drv mon_trim4 1k
v_mon_trim5 mon_trim5_drv 0 {0}
r_mon_trim5 mon_trim5_drv mon_trim5 1k
v_mon_rst mon_rst_drv 0 {vdd}
r_mon_rst mon_rst_drv mon_rst 1k

xip ref iref en preset band0 band1 band2 band3 skew_i0 skew_i1 skew_i2 skew_i3 skew_i4 skew_i5 skew_q0
+ skew_q1 skew_q2 skew_q3 skew_q4 skew_q5 skew_ib0 skew_ib1 skew_ib2 skew_ib3 skew_ib4 skew_ib5
+ skew_qb0 skew_qb1 skew_qb2 skew_qb3 skew_qb4 skew_qb5 duty_i0 duty_i1 duty_i2 duty_i3 duty_i4
+ duty_i5 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5 duty_ib0 duty_ib1 duty_ib2 duty_ib3 duty_ib4
+ duty_ib5 duty_qb0 duty_qb1 duty_qb2 duty_qb3 duty_qb4 duty_qb5 clk_i clk_q clk_ib clk_qb phase_slip
+ vc_low vc_high fb mon_en mon_arm mon_sel0 mon_sel1 mon_pol mon_chop mon_code0 mon_code1 mon_code2
+ mon_code3 mon_code4 mon_code5 mon_code6 mon_bypass mon_zero mon_trim0 mon_trim1 mon_trim2 mon_trim3
+ mon_trim4 mon_trim5 mon_rst mon_count0 mon_count1 mon_count2 mon_count3 mon_count4 mon_count5
+ mon_count6 mon_over mon_sign mon_done mon_slow_div mon_fast_div vdd 0 proquad

* LOADS
xlane_i clk_i 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xlane_q clk_q 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xlane_ib clk_ib 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xlane_qb clk_qb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
c_mon_count0 mon_count0 0 5f
c_mon_count1 mon_count1 0 5f
c_mon_count2 mon_count2 0 5f
c_mon_count3 mon_count3 0 5f
c_mon_count4 mon_count4 0 5f
c_mon_count5 mon_count5 0 5f
c_mon_count6 mon_count6 0 5f
c_mon_over mon_over 0 5f
c_mon_sign mon_sign 0 5f
c_mon_done mon_done 0 5f
c_mon_slow_div mon_slow_div 0 5f
c_mon_fast_div mon_fast_div 0 5f
c_phase_slip phase_slip 0 5f
c_vc_low vc_low 0 5f
c_vc_high vc_high 0 5f
c_fb fb 0 5f

* start-up kick into the tank; the filter starts at the preset
ikick 0 xip.xpll.outp pulse(0 5m 0 20p 20p 100p 1)
.ic v(xip.xpll.vctrl)={vdd/2} v(xip.xpll.xlf.nz)={vdd/2}
* the quad latch pair and its div2 copy start from one state, since a symmetric pair can
* rest at its balanced point in a noiseless simulation
.ic v(xip.xpll.ical)={vdd} v(xip.xpll.icalb)={vdd-0.45}
.ic v(xip.xpll.xquad.xdummy_mp)={vdd} v(xip.xpll.xquad.xdummy_mn)={vdd-0.45}

.options method=trap
* One reference period from 4 ns, when the clock swing has settled. Later periods read
* within 0.2 mW while vctrl is still moving. The run ends 10 ps after the window, since
* ngspice failed on its last step (timestep too small) with a stop at 10.4 or 10.5 ns.
.tran 4p 10.41n 0 4p
.meas tran supply_current avg i(vsupply) from=4n to=10.4n
.meas tran supply_mw param='-supply_current*vdd*1e3'
.meas tran clock_swing pp v(clk_i) from=4n to=10.4n
.end
