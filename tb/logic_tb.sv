// Self-checking bench of proquad_ctl, closed around the loop model and the monitor model.
`timescale 1ps/1fs
/* verilator lint_off ZERODLY */

module logic_tb;

  localparam real TREF = 6400.0;       // ps

  // DEVICE AND PLANT
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ctl_clk;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pready;
  logic        fb, phase_slip, vc_low, vc_high;
  logic        en, preset;
  logic [3:0]  band;
  logic [23:0] skew, duty;
  logic        mon_en, mon_arm, mon_rst, mon_chop, mon_pol, mon_bypass;
  logic [1:0]  mon_sel;
  logic [6:0]  mon_code, mon_count;
  logic        mon_over, mon_done, mon_slow_div, mon_fast_div;
  logic        lock, cal_done, cal_fail;

  proquad_ctl dut (.*);

  pll_model plant (.ref_clk, .en, .preset, .band, .fb, .phase_slip, .vc_low, .vc_high);

  mon_model monitor (
    .en(mon_en), .arm(mon_arm), .rst(mon_rst), .chop(mon_chop), .pol(mon_pol), .bypass(mon_bypass),
    .sel(mon_sel), .code(mon_code), .skew, .duty, .count(mon_count), .over(mon_over), .done(mon_done),
    .slow_div(mon_slow_div), .fast_div(mon_fast_div)
  );

  // CASE SETTINGS
  string name, accept_bands;
  real   stop_us, cold_start_max_us, pin_vctrl, step_ps, step_after_us, loss_within_us;
  real   reset_in_cal_us, ref_loss_in_cal_us, ref_loss_us, spacing_max_ps, duty_max_pct;
  real   end_after_lock_us, end_after_cal_us, glitch_ps, glitch_after_us;
  int    glitch_count, glitch_spacing, expect_lock_held, expect_loss;
  int    expect_lock, expect_relock, expect_cal_done, expect_cal_fail, expect_sat, timeouts_min, relocks_min;
  int    expect_early_over;

  function automatic real number(string key, real fallback);
    real value;
    if ($value$plusargs({key, "=%f"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_tb: +case=NAME is missing");
    if (!$value$plusargs("accept_bands=%s", accept_bands)) accept_bands = "";
    stop_us            = number("stop_us", 40.0);
    cold_start_max_us  = number("cold_start_max_us", 25.0);
    expect_lock        = int'(number("expect_lock", 1.0));
    expect_relock      = int'(number("expect_relock", 0.0));
    pin_vctrl          = number("pin_vctrl", -1.0);
    step_ps            = number("step_ps", 0.0);
    step_after_us      = number("step_after_us", 5.0);
    loss_within_us     = number("loss_within_us", 2.0);
    reset_in_cal_us    = number("reset_in_cal_us", -1.0);
    ref_loss_in_cal_us = number("ref_loss_in_cal_us", -1.0);
    ref_loss_us        = number("ref_loss_us", 2.0);
    expect_cal_done    = int'(number("expect_cal_done", -1.0));
    expect_cal_fail    = int'(number("expect_cal_fail", -1.0));
    expect_sat         = int'(number("expect_sat", -1.0));
    timeouts_min       = int'(number("timeouts_min", 0.0));
    relocks_min        = int'(number("relocks_min", 0.0));
    expect_early_over  = int'(number("expect_early_over", 0.0));
    spacing_max_ps     = number("spacing_max_ps", -1.0);
    duty_max_pct       = number("duty_max_pct", -1.0);
    end_after_lock_us  = number("end_after_lock_us", -1.0);
    end_after_cal_us   = number("end_after_cal_us", -1.0);
    glitch_count       = int'(number("glitch_count", 0.0));
    glitch_ps          = number("glitch_ps", 1500.0);
    glitch_spacing     = int'(number("glitch_spacing", 12.0));
    glitch_after_us    = number("glitch_after_us", 3.0);
    expect_lock_held   = int'(number("expect_lock_held", 0.0));
    expect_loss        = int'(number("expect_loss", 0.0));
  end

  // CHECKS
  int failures = 0;

  task automatic check(string what, bit ok, string why);
    if (ok) $display("check %s pass", what);
    else begin
      $display("check %s FAIL %s", what, why);
      failures++;
    end
  endtask

  function automatic real now_us();
    return $realtime / 1e6;
  endfunction

  // REFERENCE
  // Edges sit on a fixed grid moved by ref_shift; a stopped reference skips its edges.
  // Single edges can be pulled early by glitch_ps, each making one slip flag.
  real ref_shift = 0.0;
  bit  ref_stopped = 1'b0;
  longint edge_index = 0;
  longint glitch_start = -1;

  function automatic bit glitched(longint k);
    if (glitch_start < 0 || k < glitch_start) return 1'b0;
    return (k - glitch_start) % glitch_spacing == 0 && (k - glitch_start) / glitch_spacing < glitch_count;
  endfunction

  initial forever begin
    real t;
    t = 1000.0 + edge_index * TREF + ref_shift - (glitched(edge_index) ? glitch_ps : 0.0);
    if (t > $realtime) #(t - $realtime);
    if (!ref_stopped) ref_clk = 1'b1;
    #(TREF / 2);
    ref_clk = 1'b0;
    edge_index++;
  end

  // RESET
  real reset_release = 0.0;

  task automatic apply_reset(real width_ps);
    rst_n = 1'b0;
    #(width_ps);
    rst_n = 1'b1;
    reset_release = $realtime;
  endtask

  initial begin
    #(2000.0);
    apply_reset(50000.0);
  end

  // EVENTS SEEN
  real first_lock = -1.0, preset_rise = 0.0, cal_start_time = -1.0, loss_time = -1.0;
  real min_preset_hold = 1e30;
  int  locks = 0, losses = 0, cal_starts = 0, cal_done_seen = 0, cal_fail_seen = 0;
  int  preset_releases = 0;

  always @(posedge preset) preset_rise = $realtime;
  always @(negedge preset) if (rst_n) begin
    preset_releases++;
    if ($realtime - preset_rise < min_preset_hold) min_preset_hold = $realtime - preset_rise;
  end
  always @(posedge lock) begin
    locks++;
    if (first_lock < 0) first_lock = $realtime;
    $display("%0.2f us: lock on band %0d, vctrl %0.3f V", now_us(), band, plant.vctrl);
  end
  always @(negedge lock) if (rst_n) begin
    losses++;
    if (loss_time < 0) loss_time = $realtime;
    $display("%0.2f us: lock lost", now_us());
  end
  always @(posedge dut.cal_busy) begin
    cal_starts++;
    cal_start_time = $realtime;
    $display("%0.2f us: calibration starts", now_us());
  end
  always @(negedge dut.cal_busy) if (rst_n) $display("%0.2f us: calibration ends", now_us());
  always @(posedge cal_done) begin
    cal_done_seen++;
    $display("%0.2f us: cal_done", now_us());
  end
  always @(posedge cal_fail) begin
    cal_fail_seen++;
    $display("%0.2f us: cal_fail", now_us());
  end

  // Trim readings of the first pass that were over range.
  int early_over = 0;

  always @(posedge ctl_clk)
    if (dut.u_spacing_cal.rd_ready && dut.u_spacing_cal.rd_over && dut.u_spacing_cal.pass == 2'd1
        && dut.u_spacing_cal.step == dut.u_spacing_cal.S_TRIM) early_over++;

  // PINNED VCTRL
  // The loop filter is held at a rail from the preset release on, as by a dead pump.
  initial if (pin_vctrl >= 0.0) forever begin
    #(100.0);
    if (!preset && en) begin
      plant.vctrl = pin_vctrl;
      plant.vz = pin_vctrl;
    end
  end

  // PHASE STEP
  // Delaying the reference by step_ps makes fb that much early.
  initial if (step_ps != 0.0) begin
    wait (lock);
    #(step_after_us * 1e6);
    ref_shift = step_ps;
    loss_time = -1.0;
    $display("%0.2f us: reference delayed by %0.0f ps, lock %0d", now_us(), step_ps, lock);
    fork begin
      #(loss_within_us * 1e6);
      check("loss_after_step", loss_time > 0, $sformatf("lock still reported %0.1f us after the step", loss_within_us));
    end join_none
  end

  // SLIP FLAGS IN LOCK
  initial if (glitch_count > 0) begin
    wait (lock);
    #(glitch_after_us * 1e6);
    losses = 0;
    glitch_start = edge_index + 4;
    $display("%0.2f us: %0d reference edges pulled %0.0f ps early, %0d cycles apart", now_us(),
             glitch_count, glitch_ps, glitch_spacing);
  end

  // RESET DURING CALIBRATION
  event reset_in_cal_done;

  initial if (reset_in_cal_us >= 0.0) begin
    wait (dut.cal_busy);
    #(reset_in_cal_us * 1e6);
    $display("%0.2f us: reset during calibration", now_us());
    rst_n = 1'b0;
    #(1000.0);
    check("reset_outputs", !en && preset && !lock && !cal_done && !cal_fail && !mon_en && mon_rst && !mon_arm
          && skew == {4{6'd32}} && duty == {4{6'd32}},
          "an output did not return to its reset value");
    #(20000.0);
    first_lock = -1.0;
    rst_n = 1'b1;
    reset_release = $realtime;
    -> reset_in_cal_done;
  end

  // REFERENCE LOSS DURING CALIBRATION
  initial if (ref_loss_in_cal_us >= 0.0) begin
    if (reset_in_cal_us >= 0.0) @(reset_in_cal_done);
    wait (dut.cal_busy);
    #(ref_loss_in_cal_us * 1e6);
    $display("%0.2f us: reference stops for %0.1f us", now_us(), ref_loss_us);
    ref_stopped = 1'b1;
    #(ref_loss_us * 1e6);
    ref_stopped = 1'b0;
    loss_time = -1.0;
    $display("%0.2f us: reference back", now_us());
    fork begin
      #(10e6);
      check("loss_after_reference_stop", loss_time > 0, "lock still reported 10 us after the reference came back");
    end join_none
  end

  // REGISTER PORT
  // Inputs change on the falling edge of ctl_clk, clear of the register block's own edge.
  task automatic apb_read(input logic [5:0] address, output logic [15:0] data);
    @(negedge ctl_clk);
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(negedge ctl_clk);
    penable = 1'b1;
    @(negedge ctl_clk);
    if (!pready) $fatal(1, "logic_tb: pready low in the access phase");
    data = prdata;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  // PLANT AFTER CALIBRATION
  function automatic real spacing_error();
    real worst = 0.0, e;
    for (int k = 0; k < 4; k++) begin
      e = monitor.interval(k, 1'b0) - monitor.rise_offset - 100.0;
      if (e < 0) e = -e;
      if (e > worst) worst = e;
    end
    return worst;
  endfunction

  function automatic real duty_error();
    real worst = 0.0, e;
    for (int p = 0; p < 4; p++) begin
      e = (monitor.fall_edge(p) - monitor.rise_edge(p) - 200.0) / 400.0 * 100.0;
      if (e < 0) e = -e;
      if (e > worst) worst = e;
    end
    return worst;
  endfunction

  function automatic bit band_accepted(int b);
    int value = -1;
    for (int i = 0; i <= accept_bands.len(); i++) begin
      if (i == accept_bands.len() || accept_bands[i] == ",") begin
        if (value == b) return 1'b1;
        value = -1;
      end else if (accept_bands[i] >= "0" && accept_bands[i] <= "9") begin
        value = (value < 0 ? 0 : value * 10) + (accept_bands[i] - "0");
      end
    end
    return 1'b0;
  endfunction

  // END OF CASE
  // A case ends at stop_us, or earlier once its lock or its calibration has been seen.
  event case_end;

  initial begin
    #(stop_us * 1e6);
    -> case_end;
  end

  initial if (end_after_lock_us >= 0.0) begin
    wait (lock);
    #(end_after_lock_us * 1e6);
    -> case_end;
  end

  initial if (end_after_cal_us >= 0.0) begin
    @(posedge dut.cal_finished);
    #(end_after_cal_us * 1e6);
    -> case_end;
  end

  initial begin
    logic [15:0] status, band_reg, saturation, code_reg, timeouts, relocks, gain_bypass, gain_amplified;
    real cold_start;
    @(case_end);
    $display("case %s at %0.1f us: band %0d, lock %0d, cal_done %0d, cal_fail %0d, relocks %0d",
             name, now_us(), band, lock, cal_done, cal_fail, dut.relocks);

    // Cold start
    if (expect_lock == 1) begin
      cold_start = (first_lock - reset_release) / 1e6;
      check("lock_reported", first_lock > 0, "no lock by the end of the case");
      if (first_lock > 0) begin
        $display("cold start %s: %0.2f us", name, cold_start);
        check("cold_start_time", cold_start <= cold_start_max_us,
              $sformatf("%0.2f us against %0.1f us", cold_start, cold_start_max_us));
      end
      if (accept_bands != "")
        check("band_nearest", band_accepted(band), $sformatf("band %0d is not in {%s}", band, accept_bands));
    end else if (expect_lock == 0) begin
      check("never_locked", locks == 0, $sformatf("lock reported %0d times", locks));
    end
    if (expect_lock_held == 1)
      check("lock_held", lock && losses == 0, $sformatf("lock %0d after %0d losses", lock, losses));
    if (expect_loss == 1)
      check("lock_lost", losses > 0, "lock never lost");
    if (expect_relock == 1)
      check("relocked", lock && losses > 0, $sformatf("lock %0d after %0d losses", lock, losses));
    if (preset_releases > 0)
      check("preset_hold", min_preset_hold >= 4.0e6, $sformatf("preset released after %0.2f us", min_preset_hold / 1e6));

    // Calibration
    if (expect_cal_done == 1) check("cal_done", cal_done && !dut.cal_busy, "calibration did not report cal_done");
    if (expect_cal_done == 0) check("cal_done_never", cal_done_seen == 0, "cal_done reported");
    if (expect_cal_fail == 1) check("cal_fail", cal_fail, "cal_fail not reported");
    if (expect_cal_fail == 0) check("cal_fail_never", cal_fail_seen == 0, "cal_fail reported");
    if (expect_early_over == 1)
      check("over_range_in_first_pass", early_over > 0, "no trim reading of the first pass was over range");
    if (cal_starts > 0 && !dut.cal_busy)
      check("monitor_off", !mon_en && mon_rst && !mon_arm, "the monitor is still powered after calibration");
    if (spacing_max_ps >= 0.0) begin
      $display("after trim %s: spacing %0.2f ps, duty %0.3f %%", name, spacing_error(), duty_error());
      check("spacing_after_trim", spacing_error() <= spacing_max_ps, $sformatf("%0.2f ps", spacing_error()));
      check("duty_after_trim", duty_error() <= duty_max_pct, $sformatf("%0.3f %%", duty_error()));
    end

    // Registers against the ports
    if (rst_n && !ref_stopped) begin
      apb_read(6'h01, status);
      apb_read(6'h02, saturation);
      apb_read(6'h03, band_reg);
      apb_read(6'h06, code_reg);
      apb_read(6'h12, timeouts);
      apb_read(6'h13, relocks);
      apb_read(6'h0d, gain_bypass);
      apb_read(6'h0e, gain_amplified);
      // The band moves during a search, so it is compared only in lock.
      check("status_register", status[0] == lock && status[1] == cal_done && status[2] == cal_fail
            && (!lock || (status[11:8] == band && band_reg[3:0] == band)), $sformatf("status %h band %h", status, band_reg));
      check("skew_register", code_reg[5:0] == skew[11:6], $sformatf("skew Q %0d against %0d", code_reg, skew[11:6]));
      $display("registers %s: saturation %h, timeouts %0d, relocks %0d, delay code %0d, gain %0d / %0d (1/32 count)",
               name, saturation, timeouts, relocks, dut.delay_code, $signed(gain_amplified), $signed(gain_bypass));
      $display("codes %s: skew %0d %0d %0d %0d, duty %0d %0d %0d %0d", name,
               skew[5:0], skew[11:6], skew[17:12], skew[23:18], duty[5:0], duty[11:6], duty[17:12], duty[23:18]);
      if (expect_sat >= 0) check("saturation_flags", saturation[7:0] == 8'(expect_sat),
                                 $sformatf("flags %h against %h", saturation[7:0], expect_sat));
      if (relocks_min > 0) check("relocks_counted", relocks >= 16'(relocks_min), $sformatf("%0d relocks", relocks));
      if (timeouts_min > 0) check("timeouts_counted", timeouts >= 16'(timeouts_min), $sformatf("%0d time-outs", timeouts));
    end

    $display("case %s: %0d failed", name, failures);
    $display("end of case");
    $finish;
  end

endmodule
