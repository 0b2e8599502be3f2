// Spacing monitor of one mismatch sample, composed from the quad bench's measured tables.
`timescale 1ps/1fs
/* verilator lint_off ZERODLY */

module mon_sample (
`include "mon_ports.svh"
);

  localparam int  FORMAT     = 7783;    // first and last number of a tables file
  localparam int  CODES_MAX  = 16;
  localparam int  AMP_MAX    = 24;
  localparam int  FULL_SCALE = 127;
  localparam real LINES      = 1200.0;  // arm to the amplified edges, ps

  // TABLES
  // Every time is in ps. A selection is pol * 4 + sel.
  real period;
  real rise_mid [8][4];                 // edges at code 32 under each selection's tap load
  real fall_mid [8][4];
  bit  answers [8][2];                  // both lines rose in the quad run, by chop state
  real start_tap [8][2];                // phase edge to start line
  real stop_tap [8][2];
  int  codes;
  real trim_code [CODES_MAX];
  int  dead [2][2];                     // skew, duty: the nearest codes below and above 32 that stop the quad
  real shift [4][4][CODES_MAX];         // skew rise, skew fall, duty rise, duty fall; phase; code
  int  fine_points;
  real fine_code [CODES_MAX];
  real fine_delay [CODES_MAX];          // against the fine code, less the delay at code 0
  real delay_zero, delay_coarse, delay_scale;
  int  amp_points [4];                  // bypass * 2 + chop, at the nulled offset trim
  real amp_in [4][AMP_MAX];
  real amp_out [4][AMP_MAX];            // out2 less out1
  real slow_period, fast_period;
  real lead [2];                        // by the arbiter's sign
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
    for (int s = 0; s < 8; s++)
      for (int c = 0; c < 2; c++) begin
        answers[s][c]   = number(file) != 0.0;
        start_tap[s][c] = number(file);
        stop_tap[s][c]  = number(file);
      end
    codes = count_of(file, CODES_MAX);
    for (int k = 0; k < codes; k++) trim_code[k] = number(file);
    for (int t = 0; t < 2; t++)
      for (int side = 0; side < 2; side++) dead[t][side] = int'(number(file));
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
    lead[0]     = number(file);
    lead[1]     = number(file);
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

  function automatic bit stopped(int p);
    return code_of(skew, p) <= dead[0][0] || code_of(skew, p) >= dead[0][1]
        || code_of(duty, p) <= dead[1][0] || code_of(duty, p) >= dead[1][1];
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

  // Stop line less start line after the delay, at the present trim codes, in one chop state.
  function automatic real amplifier_input(int k, bit fall, bit c, logic [6:0] d);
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
    return stop - start + stop_tap[s][c] - start_tap[s][c] - delay(d);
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

  // DIGITIZER
  // The arbiter's sign is 1 when the start side leaves the amplifier first. The slow ring starts on the
  // earlier edge and the fast ring on the later one, behind it by the difference and that sign's lead,
  // and each slow period until the fast ring catches up counts one. A fast ring that mismatch leaves no
  // faster never catches up, so the magnitude saturates with over.
  function automatic int magnitude_of(real difference, bit sign);
    real behind;
    behind = (difference < 0.0 ? -difference : difference) + lead[sign];
    if (behind <= 0.0) return 0;
    if (slow_period <= fast_period) return FULL_SCALE + 1;
    if (behind / (slow_period - fast_period) > real'(FULL_SCALE)) return FULL_SCALE + 1;
    return $rtoi($ceil(behind / (slow_period - fast_period)));
  endfunction

  // READING FOR SPACING_CAL
  // spacing_cal still takes one 7-bit count that rises with the interval, 64 at a zero difference, and
  // sees done at the end of every conversion, over-range included. The digitizer's sign and magnitude are
  // put into that form here alone, and this conversion stands until the calibration logic reads sign and
  // magnitude itself. A signed count outside 0 to 127 reads as over-range with its sign.
  function automatic logic [7:0] offset_count(bit sign, int magnitude, bit saturated);
    int value;
    value = sign ? 64 + magnitude : 64 - magnitude;
    if (saturated || value > FULL_SCALE || value < 0) return sign ? {1'b1, 7'd127} : {1'b1, 7'd0};
    return {1'b0, 7'(value)};
  endfunction

  // CONVERSION
  // A selection whose lines never rose in the quad run in this chop state, or whose phases the trim codes
  // stop, never ends, so the logic times out.
  real  input_difference, output_difference, finish;
  int   magnitude;
  bit   sign, saturated;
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
    input_difference  = amplifier_input(int'(sel), pol, chop, code) + noise * gaussian();
    output_difference = amplifier(2 * int'(bypass) + int'(chop), input_difference);
    sign      = output_difference > 0.0;
    magnitude = magnitude_of(output_difference, sign);
    saturated = magnitude > FULL_SCALE;
    if (saturated) magnitude = FULL_SCALE;
    finish  = LINES + slow_period * real'(magnitude + 1);
    pending = answers[(pol ? 4 : 0) + int'(sel)][chop] && !stopped(int'(sel)) && !stopped((int'(sel) + 1) % 4);
    fork begin
      #(finish);
      if (pending && en && !rst) begin
        {over, count} = offset_count(sign, magnitude, saturated);
        done = 1'b1;
      end
    end join_none
  end

  // RING TAPS
  // Divide-by-16 of each ring while armed.
  always begin
    #(8.0 * slow_period);
    if (arm && en && !rst) slow_div = ~slow_div;
  end

  always begin
    #(8.0 * fast_period);
    if (arm && en && !rst) fast_div = ~fast_div;
  end

endmodule
