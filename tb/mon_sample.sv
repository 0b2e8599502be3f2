// Spacing monitor of one mismatch sample, composed from the quad bench's measured tables.
`timescale 1ps/1fs
/* verilator lint_off ZERODLY */

module mon_sample (
`include "mon_ports.svh"
);

  localparam int  FORMAT    = 7781;     // first and last number of a tables file
  localparam int  CODES_MAX = 16;
  localparam int  AMP_MAX   = 24;
  localparam real LINES     = 1200.0;   // arm to the amplified edges, ps

  // TABLES
  // Every time is in ps. A selection is pol * 4 + sel.
  real period;
  real rise_mid [8][4];                 // edges at code 32 under each selection's tap load
  real fall_mid [8][4];
  bit  answers [8];                     // both lines rose in the quad run
  real start_tap [8];                   // phase edge to start line
  real stop_tap [8];
  int  codes;
  real trim_code [CODES_MAX];
  real shift [4][4][CODES_MAX];         // skew rise, skew fall, duty rise, duty fall; phase; code
  int  fine_points;
  real fine_code [CODES_MAX];
  real fine_delay [CODES_MAX];          // against the fine code, less the delay at code 0
  real delay_zero, delay_coarse, delay_scale;
  int  amp_points [4];                  // bypass * 2 + chop
  real amp_in [4][AMP_MAX];
  real amp_out [4][AMP_MAX];
  real slow_period, fast_period, lead;
  real noise;                           // rms at the amplifier's input, one conversion
  int unsigned seed;

  function automatic real number(int file);
    real value;
    if ($fscanf(file, "%f", value) != 1) $fatal(1, "mon_sample: the tables end early or hold a non-number");
    return value;
  endfunction

  function automatic int count_of(int file, int most);
    real value;
    value = number(file);
    if (value < 2.0 || value > real'(most) || value != $floor(value))
      $fatal(1, "mon_sample: a table has %f points", value);
    return int'(value);
  endfunction

  initial begin
    string path;
    int    file;
    if (!$value$plusargs("tables=%s", path)) $fatal(1, "mon_sample: +tables=FILE is missing");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "mon_sample: cannot open %s", path);
    if (number(file) != real'(FORMAT)) $fatal(1, "mon_sample: %s is not a tables file", path);
    period = number(file);
    for (int s = 0; s < 8; s++)
      for (int p = 0; p < 4; p++) begin
        rise_mid[s][p] = number(file);
        fall_mid[s][p] = number(file);
      end
    for (int s = 0; s < 8; s++) begin
      answers[s]   = number(file) != 0.0;
      start_tap[s] = number(file);
      stop_tap[s]  = number(file);
    end
    codes = count_of(file, CODES_MAX);
    for (int k = 0; k < codes; k++) trim_code[k] = number(file);
    for (int kind = 0; kind < 4; kind++)
      for (int p = 0; p < 4; p++)
        for (int k = 0; k < codes; k++) shift[kind][p][k] = number(file);
    fine_points = count_of(file, CODES_MAX);
    for (int k = 0; k < fine_points; k++) fine_code[k] = number(file);
    for (int k = 0; k < fine_points; k++) fine_delay[k] = number(file);
    delay_zero   = number(file);
    delay_coarse = number(file);
    delay_scale  = number(file);
    for (int t = 0; t < 4; t++) begin
      amp_points[t] = count_of(file, AMP_MAX);
      for (int k = 0; k < amp_points[t]; k++) amp_in[t][k] = number(file);
      for (int k = 0; k < amp_points[t]; k++) amp_out[t][k] = number(file);
    end
    slow_period = number(file);
    fast_period = number(file);
    lead        = number(file);
    noise       = number(file);
    seed        = int'(number(file));
    if (number(file) != real'(FORMAT)) $fatal(1, "mon_sample: %s does not end where expected", path);
    $fclose(file);
    if (seed == 0) seed = 1;
  end

  // LOOKUP
  // Piecewise linear, with the end segments extended.
  function automatic real trim_shift(int kind, int p, int c);
    int k;
    k = 0;
    while (k < codes - 2 && real'(c) > trim_code[k + 1]) k++;
    return shift[kind][p][k] + (shift[kind][p][k + 1] - shift[kind][p][k]) * (real'(c) - trim_code[k])
           / (trim_code[k + 1] - trim_code[k]);
  endfunction

  function automatic real amplifier(int t, real x);
    int k;
    k = 0;
    while (k < amp_points[t] - 2 && x > amp_in[t][k + 1]) k++;
    return amp_out[t][k] + (amp_out[t][k + 1] - amp_out[t][k]) * (x - amp_in[t][k])
           / (amp_in[t][k + 1] - amp_in[t][k]);
  endfunction

  // EDGES AND READINGS
  function automatic int code_of(logic [23:0] all, int p);
    logic [23:0] shifted;
    shifted = all >> (6 * p);
    return int'(shifted[5:0]);
  endfunction

  function automatic real edge_time(int s, int p, bit fall);
    real base;
    base = fall ? fall_mid[s][p] : rise_mid[s][p];
    return base + trim_shift(fall ? 1 : 0, p, code_of(skew, p)) + trim_shift(fall ? 3 : 2, p, code_of(duty, p));
  endfunction

  function automatic real delay(logic [6:0] c);
    int  k;
    real fine;
    k = 0;
    while (k < fine_points - 2 && real'(c[5:0]) > fine_code[k + 1]) k++;
    fine = fine_delay[k] + (fine_delay[k + 1] - fine_delay[k]) * (real'(c[5:0]) - fine_code[k])
           / (fine_code[k + 1] - fine_code[k]);
    return c[6] ? delay_zero + delay_coarse + delay_scale * fine : delay_zero + fine;
  endfunction

  // Stop line less start line after the delay, at the present trim codes.
  function automatic real amplifier_input(int k, bit fall, logic [6:0] c);
    int  s, next;
    real wrap, start, stop;
    s    = (fall ? 4 : 0) + k;
    next = (k + 1) % 4;
    wrap = (k == 3) ? period : 0.0;
    if (fall) begin
      start = edge_time(s, next, 1'b0) + wrap;
      stop  = edge_time(s, k, 1'b1);
    end else begin
      start = edge_time(s, k, 1'b0);
      stop  = edge_time(s, next, 1'b0) + wrap;
    end
    return stop - start + stop_tap[s] - start_tap[s] - delay(c);
  endfunction

  // NOISE
  function automatic real uniform();
    seed = seed ^ (seed << 13);
    seed = seed ^ (seed >> 17);
    seed = seed ^ (seed << 5);
    return (real'(seed) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  // CONVERSION
  // The fast ring starts the lead after the start edge and the slow ring on the stop edge. Each slow
  // period takes one from 127 until the fast ring catches up; a fast ring that starts first ends at once,
  // and one that mismatch leaves no faster than the slow ring runs the count down to 0. A selection whose
  // lines never rose in the quad run never ends, so the logic times out.
  real  input_difference, output_difference, behind, finish;
  int   value;
  logic pending;

  initial begin
    done = 1'b0; count = 7'd127; over = 1'b0; pending = 1'b0; slow_div = 1'b0; fast_div = 1'b0;
  end

  always @(posedge rst or negedge en) begin
    done    <= 1'b0;
    count   <= 7'd127;
    over    <= 1'b0;
    pending <= 1'b0;
  end

  always @(posedge arm) if (en && !rst) begin
    input_difference  = amplifier_input(int'(sel), pol, code) + noise * gaussian();
    output_difference = amplifier(2 * int'(bypass) + int'(chop), input_difference);
    behind = lead - output_difference;
    if (behind < 0.0)                     value = 128;
    else if (slow_period <= fast_period) value = -1;
    else                                  value = 127 - $rtoi($floor(behind / (slow_period - fast_period)));
    finish  = LINES + slow_period * ((value > 127) ? 0.0 : real'(128 - ((value < 0) ? 0 : value)));
    pending = answers[(pol ? 4 : 0) + int'(sel)];
    fork begin
      #(finish);
      if (pending && en && !rst) begin
        count = (value > 127) ? 7'd127 : (value < 0 ? 7'd0 : 7'(value));
        over  = value > 127 || value < 0;
        done  = 1'b1;
      end
    end join_none
  end

  // RING TAPS
  // Divide-by-16 of the slow ring at chop 0 and of the fast ring at chop 1, while armed.
  always begin
    #(8.0 * slow_period);
    if (arm && en && !rst && !chop) slow_div = ~slow_div;
  end

  always begin
    #(8.0 * fast_period);
    if (arm && en && !rst && chop) fast_div = ~fast_div;
  end

endmodule
