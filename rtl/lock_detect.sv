// Lock and loss-of-lock decisions from the pfd's slip flags, with the fb count as a coarse check.
module lock_detect #(
  parameter int CLEAN     = 256,          // reference cycles without a flag before lock
  parameter int LOSS      = 4,            // flags within HISTORY cycles that drop lock
  parameter int HISTORY   = 64,
  parameter int LOCK_TOL  = 2,            // fb count error allowed at lock, in 256 cycles
  parameter int LOSS_TOL  = 4             // fb count error that drops lock, in 256 cycles
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [1:0] slip_pair,           // flags of the last two reference cycles
  input  logic [9:0] fb_total,
  output logic       lock,
  output logic       lost                 // one cycle
);

  localparam int PAIRS = HISTORY / 2;

  logic [8:0]       clean;                // reference cycles since the last flag
  logic [9:0]       start_total;
  logic [6:0]       window;               // logic cycles into the coarse window
  logic [2*PAIRS-1:0] history;
  logic [6:0]       flags;

  logic [9:0] window_count, error;
  logic [1:0] pair_flags, leaving_flags;
  logic [6:0] flags_next;

  assign window_count  = fb_total - start_total;
  assign error         = (window_count > 10'd256) ? window_count - 10'd256 : 10'd256 - window_count;
  assign pair_flags    = {1'b0, slip_pair[1]} + {1'b0, slip_pair[0]};
  assign leaving_flags = {1'b0, history[2*PAIRS-1]} + {1'b0, history[2*PAIRS-2]};
  assign flags_next    = flags + 7'(pair_flags) - 7'(leaving_flags);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock        <= 1'b0;
      lost        <= 1'b0;
      clean       <= '0;
      start_total <= '0;
      window      <= '0;
      history     <= '0;
      flags       <= '0;
    end else begin
      lost <= 1'b0;
      if (!enable) begin
        lock        <= 1'b0;
        clean       <= '0;
        start_total <= fb_total;
        window      <= '0;
        history     <= '0;
        flags       <= '0;
      end else if (!lock) begin
        // ACQUIRE
        if (|slip_pair) begin
          clean       <= '0;
          start_total <= fb_total;
        end else if (clean == 9'(CLEAN - 2)) begin
          clean       <= '0;
          start_total <= fb_total;
          if (error <= 10'(LOCK_TOL)) begin
            lock    <= 1'b1;
            window  <= '0;
            history <= '0;
            flags   <= '0;
          end
        end else begin
          clean <= clean + 9'd2;
        end
      end else begin
        // HOLD
        history <= {history[2*PAIRS-3:0], slip_pair};
        flags   <= flags_next;
        window  <= window + 1'b1;
        if (window == 7'd127) start_total <= fb_total;
        if (flags_next >= 7'(LOSS) || (window == 7'd127 && error > 10'(LOSS_TOL))) begin
          lock  <= 1'b0;
          lost  <= 1'b1;
          clean <= '0;
          start_total <= fb_total;
        end
      end
    end

endmodule
