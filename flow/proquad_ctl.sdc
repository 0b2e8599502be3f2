current_design proquad_ctl

set ref_period 6.4
set ctl_period [expr {2 * $ref_period}]
set fb_period 5.5

# CLOCKS
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# ctl_clk is the reference halved by a flop inside the design.
create_generated_clock -name ctl_clk -source [get_ports ref_clk] -divide_by 2 \
  [get_pins {ctl_clk$_DFF_PN0_/Q}]

# The register bus and the analog blocks take ctl_clk from its output port, so ports are timed
# against the clock forwarded there.
create_generated_clock -name ctl_clk_port -source [get_pins {ctl_clk$_DFF_PN0_/Q}] -divide_by 1 \
  [get_ports ctl_clk]

# fb runs at the oscillator over 32. The top band at the fast corner reaches 5.74 GHz, so the
# period is taken shorter than the reference's.
create_clock -name fb -period $fb_period [get_ports fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# REGISTER BUS
set port_delay [expr {0.25 * $ctl_period}]
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay $port_delay -clock ctl_clk_port $apb_inputs
set_output_delay $port_delay -clock ctl_clk_port [get_ports {prdata[*] pready}]

# ANALOG CONTROLS
set controls [get_ports {en preset band[*] skew[*] duty[*] mon_en mon_arm mon_rst mon_chop mon_pol
  mon_bypass mon_sel[*] mon_code[*] lock cal_done cal_fail}]
set_output_delay $port_delay -clock ctl_clk_port $controls

# SLIP FLAGS
# The pfd registers phase_slip on the reference about 2 ns after each edge, so it is timed as a
# reference input rather than as an asynchronous one.
set_input_delay -max 2.5 -clock ref_clk [get_ports phase_slip]
set_input_delay -min 1.0 -clock ref_clk [get_ports phase_slip]

# slip_pair is loaded only on the reference edge where ctl_clk falls, half a ctl_clk period from
# any ctl_clk rising edge, so its hold check into the ctl_clk domain moves one reference period.
set slip_pair [get_cells {slip_pair*}]
if { [llength $slip_pair] != 2 } {
  error "expected the two slip_pair registers, found [llength $slip_pair]"
}
set_multicycle_path -hold -start 1 -from $slip_pair -to [get_clocks ctl_clk]

# ASYNCHRONOUS INPUTS
# These change with no relation to any clock here. Each is given an arrival at the reference's edge
# so that its own delay alone can be bounded, and the hold check on it is dropped.
set synchronised [get_ports {vc_low vc_high mon_done mon_slow_div mon_fast_div}]
set settled [get_ports {mon_count[*] mon_over}]
set asynchronous [concat $synchronised $settled [get_ports rst_n]]
set_input_delay 0 -clock ref_clk $asynchronous
set_false_path -hold -from $asynchronous

# Each enters through a two-flop synchroniser, so its delay is bounded by one ctl_clk period.
set_max_delay $ctl_period -ignore_clock_latency -from $synchronised

# The count and over-range flag are read two ctl_clk cycles after mon_done, by which time they have settled.
set_max_delay $ctl_period -ignore_clock_latency -from $settled

# The reset is asserted asynchronously. Its release reaches the ctl_clk and fb domains through
# two-flop pipelines, and a late release at the divider and slip flags only shifts them by one
# reference cycle, so it is bounded by one reference period.
set_max_delay $ref_period -ignore_clock_latency -from [get_ports rst_n]

# FEEDBACK COUNT CROSSING
# The Gray count changes one bit a fb edge, so its skew into the ctl_clk synchroniser is held below
# one fb period.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ctl_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ctl_clk]
