// Runs the loop model alone from a phase step, or from reset under the logic's own control.
`timescale 1ps/1fs
/* verilator lint_off ZERODLY */
/* verilator lint_off SYNCASYNCNET */
/* verilator lint_off UNUSEDSIGNAL */

module model_top;

  localparam real PS = 1e-12;
  localparam real TREF = 6.4e-9;

  logic ref_clk = 1'b0;
  logic en, preset;
  logic [3:0] band;
  logic fb, phase_slip, vc_low, vc_high;

  real ref_first, stop, step, vstart, fb_first;
  int  step_at, band_code, log, edges;
  bit  cold;
  string path, mode;

  pll_model dut (.*);

  // SETTINGS
  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_top: +mode=step or +mode=cold is missing");
    if (!$value$plusargs("ref_first=%f", ref_first)) $fatal(1, "model_top: +ref_first is missing");
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "model_top: +stop is missing");
    if (!$value$plusargs("log=%s", path)) $fatal(1, "model_top: +log is missing");
    if (!$value$plusargs("step=%f", step)) step = 0.0;
    if (!$value$plusargs("step_at=%d", step_at)) step_at = 0;
    cold = mode == "cold";
    if (!cold && mode != "step") $fatal(1, "model_top: unknown mode %s", mode);
    if (!cold && !$value$plusargs("band=%d", band_code)) $fatal(1, "model_top: +band is missing");
    log = $fopen(path, "w");
    if (log == 0) $fatal(1, "model_top: can't write %s", path);
  end

  // REFERENCE
  // Edge k rises at ref_first + k TREF, delayed by +step from edge +step_at on.
  initial begin
    real t;
    edges = 0;
    wait (dut.loaded);
    forever begin
      t = ref_first + edges * TREF + (edges >= step_at ? step : 0.0);
      #(t / PS - dut.now() / PS);
      ref_clk = 1'b1;
      #(TREF / 2 / PS);
      ref_clk = 1'b0;
      edges++;
    end
  end

  // STEP RUN
  // The band is held with the pump running from the first edge. vctrl and C1 start at the preset level
  // unless +vstart sets both, and +fb_first places the first fb edge.
  initial begin
    wait (dut.loaded);
    if (!cold) begin
      wait (band == band_code[3:0]);
      if (!$value$plusargs("fb_first=%f", fb_first)) $fatal(1, "model_top: +fb_first is missing");
      if ($value$plusargs("vstart=%f", vstart)) begin
        dut.vctrl = vstart;
        dut.vz = vstart;
        dut.advance();
      end
      dut.start_phase(fb_first);
    end
  end

  // COLD START
`ifdef WITH_LOGIC
  logic rst_n = 1'b0;
  logic ctl_clk, pready, lock, cal_done, cal_fail;
  logic en_ctl, preset_ctl;
  logic [3:0] band_ctl;
  logic [15:0] prdata;
  logic [23:0] skew, duty;
  logic mon_en, mon_arm, mon_rst, mon_chop, mon_pol, mon_bypass;
  logic [1:0] mon_sel;
  logic [6:0] mon_code;
  real t_release;

  proquad_ctl logic_top (
    .ref_clk, .rst_n, .ctl_clk,
    .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(6'd0), .pwdata(16'd0), .prdata, .pready,
    .fb, .phase_slip, .vc_low, .vc_high,
    .en(en_ctl), .preset(preset_ctl), .band(band_ctl), .skew, .duty,
    .mon_en, .mon_arm, .mon_rst, .mon_chop, .mon_pol, .mon_bypass, .mon_sel, .mon_code,
    .mon_count(7'd64), .mon_over(1'b0), .mon_done(1'b0), .mon_slow_div(1'b0), .mon_fast_div(1'b0),
    .lock, .cal_done, .cal_fail
  );

  assign en = cold ? en_ctl : 1'b1;
  assign preset = cold ? preset_ctl : 1'b0;
  assign band = cold ? band_ctl : band_code[3:0];

  initial begin
    wait (dut.loaded);
    if (cold) begin
      #(100e-9 / PS);
      rst_n = 1'b1;
      t_release = dut.now();
      $fdisplay(log, "release %.15e", t_release);
    end
  end

  always @(posedge lock) if (cold) $fdisplay(log, "lock %.15e %0d %.9f", dut.now(), band, dut.vctrl);
  always @(negedge lock) if (cold && rst_n) $fdisplay(log, "unlock %.15e", dut.now());
  always @(band) if (cold) $fdisplay(log, "band %.15e %0d", dut.now(), band);
  always @(preset) if (cold) $fdisplay(log, "preset %.15e %0d", dut.now(), preset);
`else
  assign en = 1'b1;
  assign preset = 1'b0;
  assign band = band_code[3:0];
  initial if (cold) $fatal(1, "model_top: built without the logic, so it has no cold start");
`endif

  // LOG
  always @(posedge ref_clk) $fdisplay(log, "ref %.15e %.9f %.9f", dut.now(), dut.vctrl, dut.vz);
  always @(posedge fb) $fdisplay(log, "fb %.15e %.9f %.9f", dut.now(), dut.vctrl, dut.vz);
  always @(phase_slip) $fdisplay(log, "slip %.15e %0d", dut.now(), phase_slip);
  always @(vc_low or vc_high) $fdisplay(log, "window %.15e %0d %0d", dut.now(), vc_low, vc_high);

  initial begin
    wait (dut.loaded);
    #(stop / PS);
    $fdisplay(log, "end %.15e", dut.now());
    $fclose(log);
    $finish;
  end

endmodule
/* verilator lint_on ZERODLY */
/* verilator lint_on SYNCASYNCNET */
/* verilator lint_on UNUSEDSIGNAL */
