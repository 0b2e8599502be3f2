// Calibration of one quad mismatch sample: spacing_cal closed around that sample's monitor model.
`timescale 1ps/1fs

module quad_cal_tb;

  localparam real CLOCK  = 12800.0;     // 78.125 MHz, ps
  localparam int  CYCLES = 400000;      // far beyond three passes of every search

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        mon_en, mon_arm, mon_rst, mon_chop, mon_pol, mon_bypass;
  logic [1:0]  mon_sel;
  logic [6:0]  mon_code, mon_count;
  logic        mon_over, mon_done, mon_slow_div, mon_fast_div;
  logic [23:0] skew, duty;
  logic        busy, finished, cal_done, cal_fail;
  logic [7:0]  saturated;
  logic [6:0]  delay_code;
  logic [15:0] gain_bypass, gain_amplified, ring_slow, ring_fast, ring_cycles, timeouts;

  always #(CLOCK / 2) clk = ~clk;

  // SYNCHRONISERS
  // Two flops on ctl_clk, as in proquad_ctl.
  logic [2:0] async_meta, async_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      async_meta <= '0;
      async_sync <= '0;
    end else begin
      async_meta <= {mon_fast_div, mon_slow_div, mon_done};
      async_sync <= async_meta;
    end

  spacing_cal u_cal (
    .clk, .rst_n, .start, .run(1'b1), .mon_count, .mon_over, .done_sync(async_sync[0]),
    .slow_sync(async_sync[1]), .fast_sync(async_sync[2]), .mon_en, .mon_arm, .mon_rst, .mon_chop, .mon_pol,
    .mon_bypass, .mon_sel, .mon_code, .skew, .duty, .busy, .finished, .cal_done, .cal_fail, .saturated,
    .delay_code, .gain_bypass, .gain_amplified, .ring_slow, .ring_fast, .ring_cycles, .timeouts
  );

  mon_sample u_monitor (
    .en(mon_en), .arm(mon_arm), .rst(mon_rst), .chop(mon_chop), .pol(mon_pol), .bypass(mon_bypass),
    .sel(mon_sel), .code(mon_code), .skew, .duty, .count(mon_count), .over(mon_over), .done(mon_done),
    .slow_div(mon_slow_div), .fast_div(mon_fast_div)
  );

  // READINGS
  int readings = 0;

  always @(posedge clk)
    if (u_cal.rd_ready) begin
      readings++;
      $display("reading %0d step %0d target %0d pass %0d value %0d over %0d", readings, u_cal.step,
               u_cal.target, u_cal.pass, u_cal.rd_value, u_cal.rd_over);
    end

  // RUN
  initial begin
    int cycles;
    // inputs change on the falling edge, clear of the logic's sampling edge
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 0;
    while (!finished) begin
      @(posedge clk);
      cycles++;
      if (cycles > CYCLES) $fatal(1, "quad_cal_tb: spacing_cal did not finish in %0d cycles", CYCLES);
    end
    $display("cycles %0d", cycles);
    $display("skew %0d %0d %0d %0d", skew[5:0], skew[11:6], skew[17:12], skew[23:18]);
    $display("duty %0d %0d %0d %0d", duty[5:0], duty[11:6], duty[17:12], duty[23:18]);
    $display("saturated %0d %0d %0d %0d %0d %0d %0d %0d", saturated[0], saturated[1], saturated[2], saturated[3],
             saturated[4], saturated[5], saturated[6], saturated[7]);
    $display("cal_done %0d", cal_done);
    $display("cal_fail %0d", cal_fail);
    $display("delay_code %0d", delay_code);
    $display("gain_bypass %0d", gain_bypass);
    $display("gain_amplified %0d", gain_amplified);
    $display("ring_slow %0d", ring_slow);
    $display("ring_fast %0d", ring_fast);
    $display("ring_cycles %0d", ring_cycles);
    $display("timeouts %0d", timeouts);
    // noise-free amplifier inputs at the reached codes, for the bench's own check of this model
    for (int fall = 0; fall < 2; fall++)
      for (int k = 0; k < 4; k++)
        for (int c = 0; c < 2; c++)
          $display("input %0d %0d %0d %.6f", k, fall, c, u_monitor.amplifier_input(k, fall[0], c[0], delay_code));
    $display("end of calibration");
    $finish;
  end

endmodule
