// Register block on an APB3-style port, one 16-bit register per address.
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel, penable, pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        enable,
  output logic        cal_auto,
  output logic        cal_request,        // one cycle
  output logic        relock_request,     // one cycle
  input  logic        lock, cal_done, cal_fail, cal_busy,
  input  logic        vc_low, vc_high,
  input  logic [2:0]  state_code,
  input  logic [3:0]  band,
  input  logic [9:0]  search_count,
  input  logic [7:0]  saturated,
  input  logic [6:0]  delay_code,
  input  logic [23:0] skew,
  input  logic [23:0] duty,
  input  logic [15:0] gain_bypass,
  input  logic [15:0] gain_amplified,
  input  logic [15:0] ring_slow,
  input  logic [15:0] ring_fast,
  input  logic [15:0] ring_cycles,
  input  logic [15:0] timeouts,
  input  logic [7:0]  relocks
);

  // ADDRESSES
  localparam logic [5:0] CONTROL     = 6'h00;
  localparam logic [5:0] STATUS      = 6'h01;
  localparam logic [5:0] SATURATION  = 6'h02;
  localparam logic [5:0] BAND        = 6'h03;
  localparam logic [5:0] DELAY       = 6'h04;
  localparam logic [5:0] SKEW_I      = 6'h05;
  localparam logic [5:0] DUTY_I      = 6'h09;
  localparam logic [5:0] GAIN_BYPASS = 6'h0d;
  localparam logic [5:0] GAIN_AMP    = 6'h0e;
  localparam logic [5:0] RING_SLOW   = 6'h0f;
  localparam logic [5:0] RING_FAST   = 6'h10;
  localparam logic [5:0] RING_CYCLES = 6'h11;
  localparam logic [5:0] TIMEOUTS    = 6'h12;
  localparam logic [5:0] RELOCKS     = 6'h13;

  logic write;

  assign pready = 1'b1;
  assign write  = psel && penable && pwrite;

  // CONTROL
  // Enable and automatic calibration come out of reset set, so the part starts alone.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable         <= 1'b1;
      cal_auto       <= 1'b1;
      cal_request    <= 1'b0;
      relock_request <= 1'b0;
    end else begin
      cal_request    <= write && paddr == CONTROL && pwdata[8];
      relock_request <= write && paddr == CONTROL && pwdata[9];
      if (write && paddr == CONTROL) begin
        enable   <= pwdata[0];
        cal_auto <= pwdata[1];
      end
    end

  // READ
  always_comb begin
    prdata = '0;
    case (paddr)
      CONTROL:     prdata = {14'd0, cal_auto, enable};
      STATUS:      prdata = {2'd0, vc_high, vc_low, band, 1'b0, state_code, cal_busy, cal_fail, cal_done, lock};
      SATURATION:  prdata = {8'd0, saturated};
      BAND:        prdata = {search_count, 2'd0, band};
      DELAY:       prdata = {9'd0, delay_code};
      GAIN_BYPASS: prdata = gain_bypass;
      GAIN_AMP:    prdata = gain_amplified;
      RING_SLOW:   prdata = ring_slow;
      RING_FAST:   prdata = ring_fast;
      RING_CYCLES: prdata = ring_cycles;
      TIMEOUTS:    prdata = timeouts;
      RELOCKS:     prdata = {8'd0, relocks};
      default:
        if (paddr >= SKEW_I && paddr < SKEW_I + 6'd4)
          prdata = {10'd0, skew[6*(paddr - SKEW_I) +: 6]};
        else if (paddr >= DUTY_I && paddr < DUTY_I + 6'd4)
          prdata = {10'd0, duty[6*(paddr - DUTY_I) +: 6]};
    endcase
  end

endmodule
