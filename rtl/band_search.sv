// Binary search of the oscillator band against the reference, with vctrl held at the preset.
module band_search #(
  parameter int SETTLE = 8                // logic cycles after each band change
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [9:0] fb_total,
  output logic [3:0] band,
  output logic       done,                // one cycle
  output logic [9:0] count_kept           // 256-cycle count of the band kept
);

  // Windows are counted in logic cycles, two reference cycles each, so a window of
  // N reference cycles expects N fb edges on frequency.
  localparam logic [7:0] SHORT_HALF = 8'd64;    // 128 reference cycles
  localparam logic [7:0] LONG_HALF  = 8'd128;   // 256 reference cycles

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

  state_t     state;
  logic [2:0] step;                       // 0 to 3 search bits, 4 the neighbour
  logic [3:0] code;                       // bits decided so far
  logic [3:0] last_band;
  logic [9:0] last_count;
  logic [7:0] timer;
  logic [9:0] start_total;

  logic [9:0] window_count, target, distance_last, distance_now;
  logic       long_window, too_fast;
  logic [3:0] trial_bit;

  assign window_count  = fb_total - start_total;
  assign long_window   = step >= 3'd2;
  assign target        = long_window ? 10'd256 : 10'd128;
  assign too_fast      = window_count > target;
  assign trial_bit     = 4'b1000 >> step[1:0];
  assign distance_last = (last_count > 10'd256) ? last_count - 10'd256 : 10'd256 - last_count;
  assign distance_now  = (window_count > 10'd256) ? window_count - 10'd256 : 10'd256 - window_count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      step        <= '0;
      code        <= '0;
      band        <= 4'b1000;
      last_band   <= '0;
      last_count  <= '0;
      timer       <= '0;
      start_total <= '0;
      done        <= 1'b0;
      count_kept  <= '0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            step  <= '0;
            code  <= '0;
            band  <= 4'b1000;
            timer <= '0;
            state <= SETTLING;
          end

        SETTLING:
          if (timer == 8'(SETTLE - 1)) begin
            timer       <= '0;
            start_total <= fb_total;
            state       <= COUNTING;
          end else begin
            timer <= timer + 1'b1;
          end

        COUNTING:
          if (timer == (long_window ? LONG_HALF : SHORT_HALF) - 8'd1) begin
            timer <= '0;
            if (step != 3'd4) begin
              // SEARCH BITS
              // A count above target means the band is too fast, so the bit stays set.
              if (too_fast) code <= code | trial_bit;
              last_band  <= band;
              last_count <= window_count;
              if (step == 3'd3) begin
                // NEIGHBOUR ACROSS THE TARGET
                // The last trial lies on one side of 5.0 GHz; its neighbour towards the
                // target lies on the other. Band 15 too fast has no neighbour.
                if (too_fast && band == 4'd15) begin
                  count_kept <= window_count;
                  done       <= 1'b1;
                  state      <= IDLE;
                end else begin
                  band  <= too_fast ? band + 4'd1 : band - 4'd1;
                  step  <= 3'd4;
                  state <= SETTLING;
                end
              end else begin
                band  <= (too_fast ? (code | trial_bit) : code) | (trial_bit >> 1);
                step  <= step + 3'd1;
                state <= SETTLING;
              end
            end else begin
              // KEEP THE NEARER BAND
              if (distance_now < distance_last) begin
                count_kept <= window_count;
              end else begin
                band       <= last_band;
                count_kept <= last_count;
              end
              done  <= 1'b1;
              state <= IDLE;
            end
          end else begin
            timer <= timer + 1'b1;
          end

        default: state <= IDLE;
      endcase
    end

endmodule
