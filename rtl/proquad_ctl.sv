// Control logic of proquad: start-up, band search, lock detection, calibration and registers.
module proquad_ctl (
  input  logic        ref_clk,      // 156.25 MHz reference
  input  logic        rst_n,        // asynchronous, active low
  output logic        ctl_clk,      // reference / 2
  input  logic        psel, penable, pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  input  logic        fb,           // oscillator / 32
  input  logic        phase_slip,
  input  logic        vc_low, vc_high,
  output logic        en,           // bias and oscillator enable
  output logic        preset,       // vctrl preset to vdd/2, pump off
  output logic [3:0]  band,         // band 0 is the fastest
  output logic [23:0] skew,         // 6 bits a phase: I [5:0], Q [11:6], Ib [17:12], Qb [23:18]
  output logic [23:0] duty,
  output logic        mon_en, mon_arm, mon_rst, mon_chop, mon_pol, mon_bypass,
  output logic [1:0]  mon_sel,
  output logic [6:0]  mon_code,
  input  logic [6:0]  mon_count,
  input  logic        mon_over, mon_done, mon_slow_div, mon_fast_div,
  output logic        lock, cal_done, cal_fail
);

  // CLOCK AND RESET
  logic       ctl_rst_n;
  logic [1:0] rst_pipe;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ctl_clk <= 1'b0;
    else        ctl_clk <= ~ctl_clk;

  always_ff @(posedge ctl_clk or negedge rst_n)
    if (!rst_n) rst_pipe <= '0;
    else        rst_pipe <= {rst_pipe[0], 1'b1};

  assign ctl_rst_n = rst_pipe[1];

  // SLIP FLAGS
  // phase_slip is registered by the pfd about 2 ns after each reference edge and
  // holds for a cycle, so it is taken on the next reference edge. Pairs are loaded
  // on the edge where ctl_clk falls and read a reference cycle later, when ctl_clk rises.
  logic       slip_last;
  logic [1:0] slip_pair;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      slip_last <= 1'b0;
      slip_pair <= '0;
    end else begin
      slip_last <= phase_slip;
      if (ctl_clk) slip_pair <= {slip_last, phase_slip};
    end

  // SYNCHRONISERS
  logic [4:0] async_in, async_meta, async_sync;

  assign async_in = {mon_fast_div, mon_slow_div, mon_done, vc_high, vc_low};

  always_ff @(posedge ctl_clk or negedge ctl_rst_n)
    if (!ctl_rst_n) begin
      async_meta <= '0;
      async_sync <= '0;
    end else begin
      async_meta <= async_in;
      async_sync <= async_meta;
    end

  // BLOCKS
  logic [9:0]  fb_total, search_count;
  logic        enable, cal_auto, cal_request, relock_request;
  logic        search_start, search_done, lock_enable, lost;
  logic        cal_start, cal_run, cal_busy, cal_finished;
  logic [2:0]  state_code;
  logic [7:0]  relocks, saturated;
  logic [6:0]  delay_code;
  logic [15:0] gain_bypass, gain_amplified, ring_slow, ring_fast, ring_cycles, timeouts;

  fb_count u_fb_count (
    .fb, .rst_n, .ctl_clk, .ctl_rst_n, .count(fb_total)
  );

  band_search u_band_search (
    .clk(ctl_clk), .rst_n(ctl_rst_n), .start(search_start), .fb_total,
    .band, .done(search_done), .count_kept(search_count)
  );

  lock_detect u_lock_detect (
    .clk(ctl_clk), .rst_n(ctl_rst_n), .enable(lock_enable), .slip_pair, .fb_total,
    .lock, .lost
  );

  seq u_seq (
    .clk(ctl_clk), .rst_n(ctl_rst_n), .enable, .cal_auto, .cal_request, .relock_request,
    .search_done, .lock, .lost, .vc_low(async_sync[0]), .vc_high(async_sync[1]),
    .cal_finished, .en, .preset, .search_start, .lock_enable, .cal_start, .cal_run,
    .state_code, .relocks
  );

  spacing_cal u_spacing_cal (
    .clk(ctl_clk), .rst_n(ctl_rst_n), .start(cal_start), .run(cal_run),
    .mon_count, .mon_over, .done_sync(async_sync[2]), .slow_sync(async_sync[3]),
    .fast_sync(async_sync[4]), .mon_en, .mon_arm, .mon_rst, .mon_chop, .mon_pol,
    .mon_bypass, .mon_sel, .mon_code, .skew, .duty, .busy(cal_busy),
    .finished(cal_finished), .cal_done, .cal_fail, .saturated, .delay_code,
    .gain_bypass, .gain_amplified, .ring_slow, .ring_fast, .ring_cycles, .timeouts
  );

  regs u_regs (
    .clk(ctl_clk), .rst_n(ctl_rst_n), .psel, .penable, .pwrite, .paddr, .pwdata,
    .prdata, .pready, .enable, .cal_auto, .cal_request, .relock_request,
    .lock, .cal_done, .cal_fail, .cal_busy, .vc_low(async_sync[0]), .vc_high(async_sync[1]),
    .state_code, .band, .search_count, .saturated, .delay_code, .skew, .duty,
    .gain_bypass, .gain_amplified, .ring_slow, .ring_fast, .ring_cycles, .timeouts, .relocks
  );

endmodule
