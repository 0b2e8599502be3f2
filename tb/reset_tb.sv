// Reset test of proquad_ctl in Icarus: every input driven, no register initialised.
`timescale 1ns/1ps

module reset_tb;

  logic        ref_clk = 1'b0, rst_n = 1'b1, fb = 1'b0, mon_slow_div = 1'b0, mon_fast_div = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]  paddr = 6'h01;
  logic [15:0] pwdata = 16'h0000;
  logic        phase_slip = 1'b0, vc_low = 1'b0, vc_high = 1'b0;
  logic [6:0]  mon_count = 7'd64;
  logic        mon_over = 1'b0, mon_done = 1'b0;

  logic        ctl_clk, pready, en, preset, mon_en, mon_arm, mon_rst, mon_chop, mon_pol, mon_bypass;
  logic        lock, cal_done, cal_fail;
  logic [15:0] prdata;
  logic [3:0]  band;
  logic [23:0] skew, duty;
  logic [1:0]  mon_sel;
  logic [6:0]  mon_code;

  proquad_ctl dut (.*);

  // Every output, in one vector.
  wire [102:0] outputs = {ctl_clk, prdata, pready, en, preset, band, skew, duty, mon_en, mon_arm, mon_rst,
                          mon_chop, mon_pol, mon_bypass, mon_sel, mon_code, lock, cal_done, cal_fail};

  always #3.2 ref_clk = ~ref_clk;
  always #3.1 fb = ~fb;
  always #40 mon_slow_div = ~mon_slow_div;
  always #37 mon_fast_div = ~mon_fast_div;

  // COUNT
  // A bit counts once if it is unknown at any sample from 20 ns into the reset on,
  // through the reset and 200 logic cycles after its release, with paddr swept over
  // every register.
  logic [102:0] unknown = '0;

  always @(negedge ref_clk) if ($realtime > 20.0)
    for (int i = 0; i < 103; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;

  // rst_n falls at 10 ns, as a power-on reset does after the supplies, and rises at 500 ns.
  initial begin
    int total;
    #10;
    rst_n = 1'b0;
    #490;
    rst_n = 1'b1;
    for (int a = 0; a < 64; a++) begin
      repeat (6) @(posedge ref_clk);
      paddr = a[5:0];
    end
    repeat (40) @(posedge ref_clk);
    total = 0;
    for (int i = 0; i < 103; i++) total += unknown[i];
    for (int i = 0; i < 103; i++) if (unknown[i]) $display("unknown output bit %0d", i);
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
