// Bench model of the quad's four phases and of the spacing monitor that reads them.
`timescale 1ps/1fs
/* verilator lint_off ZERODLY */

module mon_model (
`include "mon_ports.svh"
);

  localparam real PERIOD = 400.0;      // 2.5 GHz phases, ps

  // SETTINGS
  // Every time is in ps at the amplifier's input unless named otherwise.
  real rise_error [4];                 // rising edge from its ideal place at code 32
  real high_error [4];                 // high time from half a period at code 32
  real skew_lsb, skew_range, duty_lsb, duty_range;
  real skew_fall, duty_rise;           // cross terms, ps a code
  real lsb, gain, range, offset, noise, rise_offset, fall_offset;
  real delay_base, delay_step, delay_coarse;
  real stall, slow_period, fast_period;
  int  done_never;
  int unsigned seed;
  int  conversions;

  function automatic real setting(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    string names [4];
    names[0] = "i"; names[1] = "q"; names[2] = "ib"; names[3] = "qb";
    for (int p = 0; p < 4; p++) begin
      rise_error[p] = setting({"rise_error_", names[p]}, 0.0);
      high_error[p] = setting({"high_error_", names[p]}, 0.0);
    end
    // Trim steps from the quadconv testbench at tt: LSB at code 32 and span over 0 to 63.
    skew_lsb     = setting("skew_lsb", 0.37);
    skew_range   = setting("skew_range", 16.4);
    duty_lsb     = setting("duty_lsb", 0.49);
    duty_range   = setting("duty_range", 24.5);
    skew_fall    = setting("skew_fall", -0.09);
    duty_rise    = setting("duty_rise", -0.07);
    lsb          = setting("mon_lsb", 1.0);
    gain         = setting("mon_gain", 5.0);
    range        = setting("mon_range", 40.0);
    offset       = setting("mon_offset", 3.0);
    noise        = setting("mon_noise", 0.4);
    rise_offset  = setting("mon_rise_offset", 2.0);
    fall_offset  = setting("mon_fall_offset", 2.0);
    delay_base   = setting("delay_base", 55.0);
    delay_step   = setting("delay_step", 1.0);
    delay_coarse = setting("delay_coarse", 60.0);
    stall        = setting("mon_stall", 0.0);
    slow_period  = setting("slow_period", 505.0);
    fast_period  = setting("fast_period", 500.0);
    done_never   = int'(setting("done_never", 0.0));
    seed         = int'(setting("seed", 1.0));
    conversions  = 0;
  end

  // QUAD EDGES
  // A trim moves its edge by a cubic in the code, fitted to the LSB at code 32 and
  // the span, so the step shrinks towards the ends as in the quadconv testbench.
  function automatic real trim(real step, real span, int c);
    real x, cubic;
    x = real'(c - 32);
    cubic = (step * 32.0 - span / 2.0) / 32768.0;
    return step * x - cubic * x * x * x;
  endfunction

  function automatic int code_of(logic [23:0] codes, int p);
    logic [23:0] shifted;
    shifted = codes >> (6 * p);
    return int'(shifted[5:0]);
  endfunction

  function automatic real rise_edge(int p);
    int s, d;
    s = code_of(skew, p);
    d = code_of(duty, p);
    return 100.0 * p + rise_error[p] + trim(skew_lsb, skew_range, s) + duty_rise * (d - 32);
  endfunction

  function automatic real fall_edge(int p);
    int s, d;
    s = code_of(skew, p);
    d = code_of(duty, p);
    return 100.0 * p + PERIOD / 2.0 + rise_error[p] + high_error[p] + skew_fall * (s - 32)
           + trim(duty_lsb, duty_range, d);
  endfunction

  // Rise-to-rise from phase k to k+1, or rise of k+1 to fall of k.
  function automatic real interval(int k, bit fall);
    int  next;
    real wrap;
    next = (k + 1) % 4;
    wrap = (k == 3) ? PERIOD : 0.0;
    if (fall) return fall_edge(k) - rise_edge(next) - wrap + fall_offset;
    return rise_edge(next) + wrap - rise_edge(k) + rise_offset;
  endfunction

  // NOISE
  function automatic real uniform();
    seed = seed ^ (seed << 13);
    seed = seed ^ (seed >> 17);
    seed = seed ^ (seed << 5);
    return real'(seed) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    return (uniform() + uniform() + uniform() + uniform() - 2.0) * 1.7320508;
  endfunction

  // CONVERSION
  real  time_in, counts, finish;
  int   value;
  logic pending, stalled;

  always @(posedge rst or negedge en) begin
    done    <= 1'b0;
    count   <= '0;
    over    <= 1'b0;
    pending <= 1'b0;
  end

  initial begin
    done = 1'b0; count = '0; over = 1'b0; pending = 1'b0; slow_div = 1'b0; fast_div = 1'b0;
  end

  always @(posedge arm) if (en && !rst) begin
    conversions++;
    time_in = interval(sel, pol) - (delay_base + delay_step * code[5:0] + delay_coarse * code[6]);
    time_in = (chop ? -time_in : time_in) + offset + noise * gaussian();
    stalled = done_never != 0 || (stall > 0.0 && time_in > stall);
    counts  = bypass ? time_in / (lsb * gain) : time_in / lsb;
    if (!bypass && time_in >= range)       value = 200;
    else if (!bypass && time_in <= -range) value = -200;
    else                                   value = 64 + int'(counts);
    finish = 5000.0 + slow_period * ((value > 127) ? 127 : (value < 0 ? 0 : value));
    pending = 1'b1;
    fork begin
      #(finish);
      if (pending && !stalled && en && !rst) begin
        count = (value > 127) ? 7'd127 : (value < 0 ? 7'd0 : 7'(value));
        over  = value > 127 || value < 0;
        done  = 1'b1;
      end
    end join_none
  end

  // RING TAPS
  // Both rings run from arm to done and show through their divide-by-64 taps.
  always begin
    #(32.0 * slow_period);
    if (arm && en && !rst && !done) slow_div = ~slow_div;
  end

  always begin
    #(32.0 * fast_period);
    if (arm && en && !rst && !done) fast_div = ~fast_div;
  end

endmodule
