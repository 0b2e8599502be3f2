// Spacing calibration: reads the monitor and trims every phase's skew and duty.
module spacing_cal #(
  parameter bit SKEW_SIGN = 1'b1,         // a higher skew code delays the phase's rising edge
  parameter bit DUTY_SIGN = 1'b1,         // a higher duty code delays the phase's falling edge
  parameter int TIMEOUT   = 16,           // logic cycles from arm to the synchronised done
  parameter int PASSES    = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,              // one cycle
  input  logic        run,                // low aborts a calibration in progress
  input  logic [6:0]  mon_count,
  input  logic        mon_over,
  input  logic        done_sync,
  input  logic        slow_sync,
  input  logic        fast_sync,
  output logic        mon_en,
  output logic        mon_arm,
  output logic        mon_rst,
  output logic        mon_chop,
  output logic        mon_pol,
  output logic        mon_bypass,
  output logic [1:0]  mon_sel,
  output logic [6:0]  mon_code,
  output logic [23:0] skew,
  output logic [23:0] duty,
  output logic        busy,
  output logic        finished,           // one cycle
  output logic        cal_done,
  output logic        cal_fail,
  output logic [7:0]  saturated,          // skew I Q Ib Qb, then duty I Q Ib Qb
  output logic [6:0]  delay_code,
  output logic [15:0] gain_bypass,        // count change for four delay codes, 1/32 count
  output logic [15:0] gain_amplified,
  output logic [15:0] ring_slow,          // slow_div edges over ring_cycles logic cycles
  output logic [15:0] ring_fast,
  output logic [15:0] ring_cycles,
  output logic [15:0] timeouts
);

  // READINGS
  // A reading is 32 conversions: the chop alternates every conversion and the delay
  // code dithers by one code every two, so each chop state gets 16 conversions
  // spread over one LSB. Its value is the chop-0 sum less the chop-1 sum, 32 times
  // the reading in counts. A rotating reading steps the selection every four
  // conversions and gives the mean of the four intervals.
  typedef enum logic [1:0] {C_IDLE, C_RESET, C_SETUP, C_ARM} conv_t;

  conv_t              conv;
  logic               rd_go, rd_ready;
  logic [1:0]         rd_sel;
  logic               rd_pol, rd_bypass, rd_rotate, rd_rings;
  logic [6:0]         rd_code;
  logic [4:0]         index;
  logic [4:0]         wait_timer;
  logic [10:0]        sum0, sum1;
  logic               rd_over, rd_dead;
  logic signed [11:0] rd_value;
  logic               done_last, slow_last, fast_last;

  logic       done_rise, timed_out;
  logic [6:0] count_taken;
  logic       over_taken;
  logic [7:0] dithered;

  assign done_rise   = done_sync && !done_last;
  assign timed_out   = wait_timer == 5'(TIMEOUT - 1) && !done_rise;
  // A conversion with no done is read as a full count with over set.
  assign count_taken = done_rise ? mon_count : 7'd127;
  assign over_taken  = done_rise ? mon_over : 1'b1;
  assign dithered    = {1'b0, rd_code} + {7'd0, index[1]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      conv        <= C_IDLE;
      index       <= '0;
      wait_timer  <= '0;
      sum0        <= '0;
      sum1        <= '0;
      rd_over     <= 1'b0;
      rd_dead     <= 1'b0;
      rd_value    <= '0;
      rd_ready    <= 1'b0;
      done_last   <= 1'b0;
      slow_last   <= 1'b0;
      fast_last   <= 1'b0;
      mon_arm     <= 1'b0;
      mon_rst     <= 1'b1;
      mon_chop    <= 1'b0;
      mon_pol     <= 1'b0;
      mon_bypass  <= 1'b0;
      mon_sel     <= '0;
      mon_code    <= '0;
      timeouts    <= '0;
      ring_slow   <= '0;
      ring_fast   <= '0;
      ring_cycles <= '0;
    end else begin
      rd_ready  <= 1'b0;
      done_last <= done_sync;
      slow_last <= slow_sync;
      fast_last <= fast_sync;
      if (!busy) begin
        conv    <= C_IDLE;
        mon_arm <= 1'b0;
        mon_rst <= 1'b1;
      end else begin
        case (conv)
          C_IDLE:
            if (rd_go) begin
              index   <= '0;
              sum0    <= '0;
              sum1    <= '0;
              rd_over <= 1'b0;
              rd_dead <= 1'b1;
              mon_rst <= 1'b1;
              conv    <= C_RESET;
            end

          C_RESET: begin
            mon_sel    <= rd_rotate ? index[3:2] : rd_sel;
            mon_pol    <= rd_pol;
            mon_bypass <= rd_bypass;
            mon_chop   <= index[0];
            mon_code   <= dithered[7] ? 7'd127 : dithered[6:0];
            mon_rst    <= 1'b0;
            conv       <= C_SETUP;
          end

          C_SETUP: begin
            mon_arm    <= 1'b1;
            wait_timer <= '0;
            conv       <= C_ARM;
          end

          C_ARM: begin
            if (rd_rings) begin
              ring_cycles <= ring_cycles + 1'b1;
              if (slow_sync && !slow_last) ring_slow <= ring_slow + 1'b1;
              if (fast_sync && !fast_last) ring_fast <= ring_fast + 1'b1;
            end
            if (done_rise || timed_out) begin
              if (mon_chop) sum1 <= sum1 + 11'(count_taken);
              else          sum0 <= sum0 + 11'(count_taken);
              rd_over  <= rd_over | over_taken;
              rd_dead  <= rd_dead & timed_out;
              if (timed_out && timeouts != 16'hffff) timeouts <= timeouts + 1'b1;
              mon_arm  <= 1'b0;
              mon_rst  <= 1'b1;
              if (index == 5'd31) begin
                rd_value <= $signed({1'b0, mon_chop ? sum0 : sum0 + 11'(count_taken)})
                          - $signed({1'b0, mon_chop ? sum1 + 11'(count_taken) : sum1});
                rd_ready <= 1'b1;
                conv     <= C_IDLE;
              end else begin
                index <= index + 1'b1;
                conv  <= C_RESET;
              end
            end else begin
              wait_timer <= wait_timer + 1'b1;
            end
          end

          default: conv <= C_IDLE;
        endcase
      end
    end

  // CALIBRATION STEPS
  typedef enum logic [3:0] {S_IDLE, S_POWER, S_DELAY, S_MEAN, S_TRIM, S_ZERO, S_Q_ERROR, S_END, S_VERIFY, S_GAIN,
                            S_DOWN} step_t;

  step_t              step;
  logic               waiting;
  logic [3:0]         timer;
  logic [2:0]         bit_index;
  logic [6:0]         found;              // bits of a search decided so far
  logic [5:0]         base;               // lowest code of a local trim search
  logic [5:0]         start_code;         // code of the target before this pass
  logic [2:0]         target;             // 0 to 2 skew Q Qb Ib, 3 to 6 duty I Q Ib Qb
  logic [1:0]         pass;
  logic               moved;
  logic [1:0]         sub;                // reading within verify and gain
  logic signed [11:0] mean;
  logic signed [11:0] first;
  logic signed [12:0] q_error;            // Q's edge error, carried into the Ib search

  // TRIM TARGETS
  // Skew errors are taken with I as reference: the I-Q interval places Q, the Qb-I
  // interval places Qb, and with Q placed the Q-Ib interval places Ib. Each
  // rise-to-fall reading places one phase's falling edge a quarter period after the
  // next phase's rising edge, nulled against the mean of the rise-to-rise set.
  // Q's error as left by its search is read once and added to the Ib search, so Ib
  // is still placed from I where Q's trim ends at a limit.
  logic [1:0]         target_sel, target_phase;
  logic               target_invert, target_duty, sign_up;
  logic [5:0]         trial, final_code, step_size;
  logic [6:0]         bit_mask;
  logic signed [13:0] error;
  logic               early, late;

  always_comb begin
    target_duty   = target >= 3'd3;
    target_invert = 1'b0;
    case (target)
      3'd0:    begin target_phase = 2'd1; target_sel = 2'd0; end
      3'd1:    begin target_phase = 2'd3; target_sel = 2'd3; target_invert = 1'b1; end
      3'd2:    begin target_phase = 2'd2; target_sel = 2'd1; end
      default: begin target_phase = 2'(target - 3'd3); target_sel = target_phase; end
    endcase
    sign_up    = target_duty ? DUTY_SIGN : SKEW_SIGN;
  end

  // A positive error is a late edge. A saturated reading still carries its sign.
  assign error      = target_invert ? 14'(mean) - 14'(rd_value)
                    : 14'(rd_value) - 14'(mean) + (target == 3'd2 ? 14'(q_error) : 14'sd0);
  assign early      = sign_up ? error < 0 : error > 0;
  assign late       = sign_up ? error > 0 : error < 0;
  assign bit_mask   = 7'd1 << bit_index;
  assign trial      = base + (found[5:0] | bit_mask[5:0]);
  assign final_code = base + (early ? (found[5:0] | bit_mask[5:0]) : found[5:0]);
  assign step_size  = final_code > start_code ? final_code - start_code : start_code - final_code;

  function automatic logic [5:0] code_of(input logic [2:0] t);
    case (t)
      3'd0:    return skew[11:6];
      3'd1:    return skew[23:18];
      3'd2:    return skew[17:12];
      3'd3:    return duty[5:0];
      3'd4:    return duty[11:6];
      3'd5:    return duty[17:12];
      default: return duty[23:18];
    endcase
  endfunction

  task automatic set_trim(input logic [5:0] code);
    if (target_duty) duty[6*target_phase +: 6] <= code;
    else             skew[6*target_phase +: 6] <= code;
  endtask

  task automatic request(input logic [1:0] sel, input logic pol, input logic rotate,
                         input logic bypass, input logic [6:0] code, input logic rings);
    rd_sel    <= sel;
    rd_pol    <= pol;
    rd_rotate <= rotate;
    rd_bypass <= bypass;
    rd_code   <= code;
    rd_rings  <= rings;
    rd_go     <= 1'b1;
    waiting   <= 1'b1;
  endtask

  // The first pass searches all six bits. Later passes search eight codes around the
  // last result, enough for the few codes that the other trim moves an edge.
  task automatic begin_target(input logic [2:0] next);
    logic [5:0] code_now;
    code_now   = code_of(next);
    target     <= next;
    start_code <= code_now;
    found      <= '0;
    bit_index  <= (pass == 2'd1) ? 3'd5 : 3'd2;
    base       <= (pass == 2'd1) ? 6'd0 : (code_now < 6'd4 ? 6'd0 : (code_now > 6'd59 ? 6'd56 : code_now - 6'd4));
  endtask

  task automatic next_target;
    if (target == 3'd1) begin
      step <= S_Q_ERROR;
    end else if (target != 3'd6) begin
      begin_target(target + 3'd1);
      step <= S_TRIM;
    end else begin
      step <= S_END;
    end
  endtask

  logic [6:0] gain_code;
  assign gain_code = delay_code > 7'd123 ? 7'd123 : delay_code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step           <= S_IDLE;
      waiting        <= 1'b0;
      timer          <= '0;
      bit_index      <= '0;
      found          <= '0;
      base           <= '0;
      start_code     <= '0;
      target         <= '0;
      pass           <= '0;
      moved          <= 1'b0;
      sub            <= '0;
      mean           <= '0;
      first          <= '0;
      q_error        <= '0;
      rd_go          <= 1'b0;
      rd_sel         <= '0;
      rd_pol         <= 1'b0;
      rd_rotate      <= 1'b0;
      rd_bypass      <= 1'b0;
      rd_code        <= '0;
      rd_rings       <= 1'b0;
      mon_en         <= 1'b0;
      busy           <= 1'b0;
      finished       <= 1'b0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      saturated      <= '0;
      delay_code     <= 7'd64;
      gain_bypass    <= '0;
      gain_amplified <= '0;
      skew           <= {4{6'd32}};
      duty           <= {4{6'd32}};
    end else begin
      rd_go    <= 1'b0;
      finished <= 1'b0;

      if (busy && !run) begin
        // ABORT
        busy    <= 1'b0;
        mon_en  <= 1'b0;
        waiting <= 1'b0;
        step    <= S_IDLE;
      end else begin
        case (step)
          S_IDLE:
            if (start) begin
              busy      <= 1'b1;
              mon_en    <= 1'b1;
              cal_done  <= 1'b0;
              cal_fail  <= 1'b0;
              saturated <= '0;
              timer     <= '0;
              step      <= S_POWER;
            end

          S_POWER:
            if (timer == 4'd15) begin
              found     <= '0;
              bit_index <= 3'd6;
              step      <= S_DELAY;
            end else begin
              timer <= timer + 1'b1;
            end

          // DELAY SEARCH
          // A positive mean reading means the intervals are longer than the delay.
          S_DELAY:
            if (!waiting) begin
              request(2'd0, 1'b0, 1'b1, 1'b0, found | bit_mask, 1'b0);
            end else if (rd_ready) begin
              waiting <= 1'b0;
              if (rd_dead) begin
                step <= S_DOWN;
              end else if (bit_index == 3'd0) begin
                delay_code <= rd_value > 0 ? (found | 7'd1) : found;
                pass       <= 2'd1;
                step       <= S_MEAN;
              end else begin
                if (rd_value > 0) found <= found | bit_mask;
                bit_index <= bit_index - 1'b1;
              end
            end

          // MEAN OF THE RISE-TO-RISE SET
          S_MEAN:
            if (!waiting) begin
              request(2'd0, 1'b0, 1'b1, 1'b0, delay_code, 1'b0);
            end else if (rd_ready) begin
              waiting   <= 1'b0;
              mean      <= rd_value;
              moved     <= 1'b0;
              saturated <= '0;
              begin_target(3'd0);
              if (rd_dead) step <= S_DOWN;
              else         step <= S_TRIM;
            end

          // TRIM SEARCH
          S_TRIM:
            if (!waiting) begin
              set_trim(trial);
              request(target_sel, target_duty, 1'b0, 1'b0, delay_code, 1'b0);
            end else if (rd_ready) begin
              waiting <= 1'b0;
              if (rd_dead) begin
                step <= S_DOWN;
              end else if (bit_index != 3'd0) begin
                if (early) found <= found | bit_mask;
                bit_index <= bit_index - 1'b1;
              end else begin
                set_trim(final_code);
                if (step_size > 6'd1) moved <= 1'b1;
                if (final_code == 6'd63) saturated[{target_duty, target_phase}] <= 1'b1;
                if (final_code == 6'd0) step <= S_ZERO;
                else next_target();
              end
            end

          // A search ending at code 0 has not read that code yet.
          S_ZERO:
            if (!waiting) begin
              request(target_sel, target_duty, 1'b0, 1'b0, delay_code, 1'b0);
            end else if (rd_ready) begin
              waiting <= 1'b0;
              if (late) saturated[{target_duty, target_phase}] <= 1'b1;
              if (rd_dead) step <= S_DOWN;
              else next_target();
            end

          S_Q_ERROR:
            if (!waiting) begin
              request(2'd0, 1'b0, 1'b0, 1'b0, delay_code, 1'b0);
            end else if (rd_ready) begin
              waiting <= 1'b0;
              q_error <= 13'(rd_value) - 13'(mean);
              begin_target(3'd2);
              if (rd_dead) step <= S_DOWN;
              else         step <= S_TRIM;
            end

          S_END: begin
            sub <= '0;
            if (moved && pass != 2'(PASSES)) begin
              pass <= pass + 1'b1;
              step <= S_MEAN;
            end else begin
              step <= S_VERIFY;
            end
          end

          // OVER-RANGE CHECK
          // Over-range earlier in the calibration is expected, because a large duty
          // error can exceed the range until its trim has moved.
          S_VERIFY:
            if (!waiting) begin
              request(2'd0, sub[0], 1'b1, 1'b0, delay_code, 1'b0);
            end else if (rd_ready) begin
              waiting <= 1'b0;
              if (rd_over) cal_fail <= 1'b1;
              if (rd_dead) begin
                step <= S_DOWN;
              end else if (sub[0]) begin
                sub  <= '0;
                step <= S_GAIN;
              end else begin
                sub <= 2'd1;
              end
            end

          // GAIN READOUT
          // Four delay codes through the digitizer alone, then through the amplifier.
          S_GAIN:
            if (!waiting) begin
              request(2'd0, 1'b0, 1'b0, !sub[1], sub[0] ? gain_code + 7'd4 : gain_code, sub[1]);
            end else if (rd_ready) begin
              waiting <= 1'b0;
              if (!sub[0])      first          <= rd_value;
              else if (!sub[1]) gain_bypass    <= 16'(first - rd_value);
              else              gain_amplified <= 16'(first - rd_value);
              if (sub == 2'd3) step <= S_DOWN;
              sub <= sub + 1'b1;
            end

          S_DOWN: begin
            busy     <= 1'b0;
            mon_en   <= 1'b0;
            finished <= 1'b1;
            if (rd_dead) cal_fail <= 1'b1;
            else         cal_done <= !cal_fail && saturated == '0;
            step     <= S_IDLE;
          end

          default: step <= S_IDLE;
        endcase
      end
    end

endmodule
