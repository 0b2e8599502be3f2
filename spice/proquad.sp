.subckt proquad ref iref en preset band0 band1 band2 band3
+ skew_i0 skew_i1 skew_i2 skew_i3 skew_i4 skew_i5 skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5
+ skew_ib0 skew_ib1 skew_ib2 skew_ib3 skew_ib4 skew_ib5 skew_qb0 skew_qb1 skew_qb2 skew_qb3 skew_qb4
+ skew_qb5
+ duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5
+ duty_ib0 duty_ib1 duty_ib2 duty_ib3 duty_ib4 duty_ib5 duty_qb0 duty_qb1 duty_qb2 duty_qb3 duty_qb4
+ duty_qb5
+ clk_i clk_q clk_ib clk_qb phase_slip vc_low vc_high fb
+ mon_en mon_arm mon_sel0 mon_sel1 mon_pol mon_chop mon_code0 mon_code1 mon_code2 mon_code3 mon_code4 mon_code5 mon_code6 mon_bypass
+ mon_zero mon_trim0 mon_trim1 mon_trim2 mon_trim3 mon_trim4 mon_trim5 mon_rst
+ mon_count0 mon_count1 mon_count2 mon_count3 mon_count4 mon_count5 mon_count6 mon_over mon_sign mon_done mon_slow_div mon_fast_div
+ vdda vssa

xpll ref iref en preset band0 band1 band2 band3
+ skew_i0 skew_i1 skew_i2 skew_i3 skew_i4 skew_i5 skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5
+ skew_ib0 skew_ib1 skew_ib2 skew_ib3 skew_ib4 skew_ib5 skew_qb0 skew_qb1 skew_qb2 skew_qb3 skew_qb4
+ skew_qb5
+ duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5
+ duty_ib0 duty_ib1 duty_ib2 duty_ib3 duty_ib4 duty_ib5 duty_qb0 duty_qb1 duty_qb2 duty_qb3 duty_qb4
+ duty_qb5
+ clk_i clk_q clk_ib clk_qb phase_slip vc_low vc_high fb vdda vssa pll_top

* SPACING MONITOR
xtap clk_i clk_q clk_ib clk_qb mon_en mon_arm mon_sel0 mon_sel1 mon_pol mon_chop mon_start mon_stop vdda vssa mon_tap
xdly mon_start mon_stop mon_code0 mon_code1 mon_code2 mon_code3 mon_code4 mon_code5 mon_code6 mon_start_late
+ mon_stop_late vdda vssa mon_dly
xta mon_start_late mon_stop_late mon_en mon_arm mon_chop mon_bypass mon_zero mon_trim0 mon_trim1 mon_trim2 mon_trim3
+ mon_trim4 mon_trim5 mon_amp_start mon_amp_stop vdda vssa mon_ta
xvro mon_amp_start mon_amp_stop mon_rst mon_sign mon_count0 mon_count1 mon_count2 mon_count3 mon_count4 mon_count5
+ mon_count6 mon_over mon_done mon_slow_div mon_fast_div vdda vssa mon_vro

* WIRE LOADS
* Taps sit beside the converters, the rest of the monitor beside the logic.
cw_start mon_start vssa 10f
cw_stop mon_stop vssa 10f
cw_fb fb vssa 20f
cw_late_start mon_start_late vssa 10f
cw_late_stop mon_stop_late vssa 10f
.ends proquad
