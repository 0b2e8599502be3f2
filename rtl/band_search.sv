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
  output logic [9:0] count_kept           // fb count of the band kept, in 256-cycle units
);

  // Windows are given in reference cycles and timed in logic cycles, two reference
  // cycles each, so a window of N reference cycles expects N fb edges on frequency.
  localparam int COARSE_WINDOW = 256;     // bits 3 to 1
  localparam int FINE_WINDOW   = 1024;    // bit 0 and the neighbour
  localparam int PAIR_SPAN     = 2 * FINE_WINDOW + 2 * SETTLE;  // last trial, settle and neighbour
  localparam int KEPT_SHIFT    = $clog2(FINE_WINDOW / 256);

  localparam logic [8:0] COARSE_HALF = 9'(COARSE_WINDOW / 2);
  localparam logic [8:0] FINE_HALF   = 9'(FINE_WINDOW / 2);

  // WIDE COUNT
  // fb_total wraps after 1024 edges, inside a fine window, so its growth over each
  // cycle is added into a 12-bit count that no window or pair can wrap.
  logic [9:0]  fb_last, fb_step;
  logic [11:0] fb_wide;

  assign fb_step = fb_total - fb_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fb_last <= '0;
      fb_wide <= '0;
    end else begin
      fb_last <= fb_total;
      fb_wide <= fb_wide + 12'(fb_step);
    end

  // SEARCH
  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

  state_t      state;
  logic [2:0]  step;                      // 0 to 3 search bits, 4 the neighbour
  logic [3:0]  code;                      // bits decided so far
  logic [3:0]  last_band;
  logic [11:0] last_count;
  logic [8:0]  timer;
  logic [11:0] start_total;
  logic [11:0] pair_total;                // at the start of the last trial

  logic [11:0] window_count, pair_count, target;
  logic        fine, too_fast, pair_fast, now_slower;
  logic [3:0]  trial_bit;

  assign fine         = step >= 3'd3;
  assign window_count = fb_wide - start_total;
  assign pair_count   = fb_wide - pair_total;
  assign target       = fine ? 12'(FINE_WINDOW) : 12'(COARSE_WINDOW);
  assign too_fast     = window_count > target;
  assign pair_fast    = pair_count > 12'(PAIR_SPAN);
  assign now_slower   = band > last_band;
  assign trial_bit    = 4'b1000 >> step[1:0];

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
      pair_total  <= '0;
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
          if (timer == 9'(SETTLE - 1)) begin
            timer       <= '0;
            start_total <= fb_wide;
            if (step == 3'd3) pair_total <= fb_wide;
            state       <= COUNTING;
          end else begin
            timer <= timer + 1'b1;
          end

        COUNTING:
          if (timer == (fine ? FINE_HALF : COARSE_HALF) - 9'd1) begin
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
                  count_kept <= 10'(window_count >> KEPT_SHIFT);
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
              // The two bands are counted back to back from one start, so their joint
              // count has a single count's error over both windows. A joint count above
              // target puts their mean above 5.0 GHz, and then the slower band is nearer.
              if (pair_fast == now_slower) begin
                count_kept <= 10'(window_count >> KEPT_SHIFT);
              end else begin
                band       <= last_band;
                count_kept <= 10'(last_count >> KEPT_SHIFT);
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
