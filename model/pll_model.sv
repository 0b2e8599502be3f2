// Real-number model of the proquad loop, with every parameter measured on the block netlists at one corner.
`timescale 1ps/1fs
/* verilator lint_off BLKSEQ */
/* verilator lint_off SYNCASYNCNET */
/* verilator lint_off ZERODLY */
/* verilator lint_off UNUSEDSIGNAL */

module pll_model (
  input  logic       ref_clk,   // driven by the bench at 156.25 MHz
  input  logic       en,
  input  logic       preset,
  input  logic [3:0] band,
  output logic       fb,
  output logic       phase_slip,
  output logic       vc_low, vc_high
);

  localparam int  RATIO = 32;
  localparam int  BANDS = 16;
  localparam int  PUMP_POINTS = 13;
  localparam real STEP = 5e-12;        // largest integration step, s
  localparam real PS = 1e-12;          // time unit
  localparam int  KEYS = 22 + 3 * PUMP_POINTS + BANDS;

  // PARAMETERS
  real vdd;
  real pfd_reset_width;                // both pulses high after the later edge
  real pfd_sample_delay;               // from a pulse's rise to the lock sampler's clock
  real pfd_flag_delay;                 // from the reference edge to the phase_slip register
  real pump_vctrl [PUMP_POINTS];
  real pump_up [PUMP_POINTS];          // into vctrl, up alone on
  real pump_dn [PUMP_POINTS];          // out of vctrl, dn alone on
  real pump_idle;                      // into vctrl, both off at the preset level
  real preset_level;
  real preset_resistance;
  real r1, c1, c2;
  real c_pin;                          // pump, varactor bias and wire on vctrl
  real window_low, window_high;
  real band_freq [BANDS];              // at vctrl = osc_vmid, band 0 the fastest
  int  osc_band;                       // band of the fitted curve
  real osc_f0, osc_kv1, osc_kv2, osc_vmid;
  real div_delay;                      // oscillator phase to fb edge

  // STATE
  real vctrl;
  real vz;                             // C1 node
  real i_pump;
  real f_osc;
  real theta;                          // oscillator phase in fb cycles
  int  next_half;                      // next half cycle of theta, in half cycles
  real t_last;
  real t_up_on, t_dn_on;
  real phase_error;                    // fb minus ref at the last reset, s
  logic up, dn;
  logic up_late, dn_late;
  int  fb_edges;
  bit  loaded = 1'b0;

  // PARAMETER FILE
  string known [KEYS];
  real   value [KEYS];
  bit    seen [KEYS];

  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (text.len() == 0) return 0;
    if (text[i] == "+" || text[i] == "-") i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic int split(string line, output string words [3]);
    int count = 0;
    int i = 0;
    words[0] = ""; words[1] = ""; words[2] = "";
    while (i < line.len()) begin
      while (i < line.len() && (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r")) i++;
      if (i >= line.len()) break;
      if (count < 3) words[count] = "";
      while (i < line.len() && !(line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r")) begin
        if (count < 3) words[count] = {words[count], string'(line[i])};
        i++;
      end
      count++;
    end
    return count;
  endfunction

  function automatic real param(string name);
    for (int k = 0; k < KEYS; k++) if (known[k] == name) return value[k];
    $fatal(1, "pll_model: no key %s", name);
    return 0.0;
  endfunction

  task automatic read_params;
    string path, line;
    string words [3];
    int fd, count, k, number;
    number = 0;
    known[0] = "vdd";                 known[1] = "pfd_reset_width";    known[2] = "pfd_sample_delay";
    known[3] = "pfd_flag_delay";      known[4] = "pump_idle";          known[5] = "preset_level";
    known[6] = "preset_resistance";   known[7] = "r1";                 known[8] = "c1";
    known[9] = "c2";                  known[10] = "c_pin";             known[11] = "window_low";
    known[12] = "window_high";        known[13] = "osc_band";          known[14] = "osc_f0";
    known[15] = "osc_kv1";            known[16] = "osc_kv2";           known[17] = "osc_vmid";
    known[18] = "div_delay";          known[19] = "ref_frequency";     known[20] = "ratio";
    known[21] = "bands";
    k = 22;
    for (int i = 0; i < PUMP_POINTS; i++) begin
      known[k++] = $sformatf("pump_vctrl%0d", i);
      known[k++] = $sformatf("pump_up%0d", i);
      known[k++] = $sformatf("pump_dn%0d", i);
    end
    for (int b = 0; b < BANDS; b++) known[k++] = $sformatf("band_freq%0d", b);
    foreach (seen[i]) seen[i] = 1'b0;

    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "pll_model: +model_params=FILE is missing");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pll_model: can't open %s", path);
    while ($fgets(line, fd) != 0) begin
      number++;
      count = split(line, words);
      if (count == 0 || words[0][0] == "#") continue;
      if (count != 2) $fatal(1, "pll_model: %s line %0d is not 'name value': %s", path, number, line);
      k = -1;
      for (int i = 0; i < KEYS; i++) if (known[i] == words[0]) k = i;
      if (k < 0) $fatal(1, "pll_model: %s line %0d: unknown key %s", path, number, words[0]);
      if (!is_number(words[1])) $fatal(1, "pll_model: %s line %0d: %s is not a number", path, number, words[1]);
      if (seen[k]) $fatal(1, "pll_model: %s line %0d: %s given twice", path, number, words[0]);
      value[k] = words[1].atoreal();
      seen[k] = 1'b1;
    end
    $fclose(fd);
    for (int i = 0; i < KEYS; i++) if (!seen[i]) $fatal(1, "pll_model: %s has no %s", path, known[i]);

    vdd = param("vdd");
    pfd_reset_width = param("pfd_reset_width");
    pfd_sample_delay = param("pfd_sample_delay");
    pfd_flag_delay = param("pfd_flag_delay");
    pump_idle = param("pump_idle");
    preset_level = param("preset_level");
    preset_resistance = param("preset_resistance");
    r1 = param("r1");
    c1 = param("c1");
    c2 = param("c2");
    c_pin = param("c_pin");
    window_low = param("window_low");
    window_high = param("window_high");
    osc_band = int'(param("osc_band"));
    osc_f0 = param("osc_f0");
    osc_kv1 = param("osc_kv1");
    osc_kv2 = param("osc_kv2");
    osc_vmid = param("osc_vmid");
    div_delay = param("div_delay");
    for (int i = 0; i < PUMP_POINTS; i++) begin
      pump_vctrl[i] = param($sformatf("pump_vctrl%0d", i));
      pump_up[i] = param($sformatf("pump_up%0d", i));
      pump_dn[i] = param($sformatf("pump_dn%0d", i));
    end
    for (int b = 0; b < BANDS; b++) band_freq[b] = param($sformatf("band_freq%0d", b));

    // The reference, ratio and band count are fixed by the design; the file repeats them as a check.
    if (param("ratio") != RATIO || param("bands") != BANDS || param("ref_frequency") != 156.25e6)
      $fatal(1, "pll_model: %s was written for another frequency plan", path);
    if (r1 <= 0 || c1 <= 0 || c2 <= 0 || c_pin < 0 || preset_resistance <= 0 || vdd <= 0)
      $fatal(1, "pll_model: %s holds a filter part or supply that is not positive", path);
    if (pfd_reset_width <= 0 || pfd_sample_delay <= pfd_reset_width || pfd_flag_delay <= pfd_sample_delay)
      $fatal(1, "pll_model: %s holds pfd delays out of order", path);
    if (osc_band < 0 || osc_band >= BANDS || osc_f0 <= 0 || div_delay < 0 || band_freq[osc_band] <= 0)
      $fatal(1, "pll_model: %s holds an oscillator fit out of range", path);
    for (int i = 1; i < PUMP_POINTS; i++)
      if (pump_vctrl[i] <= pump_vctrl[i - 1]) $fatal(1, "pll_model: %s pump_vctrl is not rising", path);
  endtask

  // PUMP
  function automatic real lookup(real v, real points [PUMP_POINTS]);
    int i;
    if (v <= pump_vctrl[0]) return points[0];
    if (v >= pump_vctrl[PUMP_POINTS - 1]) return points[PUMP_POINTS - 1];
    i = 0;
    while (v > pump_vctrl[i + 1]) i++;
    return points[i] + (points[i + 1] - points[i]) * (v - pump_vctrl[i]) / (pump_vctrl[i + 1] - pump_vctrl[i]);
  endfunction

  function automatic real pump_current(real v);
    if (!en || preset) return 0.0;
    return (up ? lookup(v, pump_up) : 0.0) - (dn ? lookup(v, pump_dn) : 0.0) + (up || dn ? 0.0 : pump_idle);
  endfunction

  // OSCILLATOR
  // The curve is fitted on osc_band, and the other bands take it scaled by their frequency at osc_vmid.
  // Beyond the curve's vertex the frequency is held, so that a rail never reverses the loop.
  function automatic real oscillator(real v);
    real dv, vertex;
    if (!en) return 0.0;
    dv = v - osc_vmid;
    if (osc_kv2 != 0.0) begin
      vertex = -osc_kv1 / (2.0 * osc_kv2);
      if (vertex > 0.0 && dv > vertex) dv = vertex;
      if (vertex < 0.0 && dv < vertex) dv = vertex;
    end
    return (osc_f0 + osc_kv1 * dv + osc_kv2 * dv * dv) * band_freq[band] / band_freq[osc_band];
  endfunction

  // FILTER
  // C1 dvz/dt = (vctrl - vz) / R1
  // (C2 + Cpin) dvctrl/dt = i_pump + i_preset - (vctrl - vz) / R1
  task automatic slope(input real v, input real z, output real dv, output real dz);
    real i_r1, i_preset;
    i_r1 = (v - z) / r1;
    i_preset = preset ? (preset_level - v) / preset_resistance : 0.0;
    dz = i_r1 / c1;
    dv = (pump_current(v) + i_preset - i_r1) / (c2 + c_pin);
  endtask

  // INTEGRATION
  // Heun steps of at most STEP, with the pfd state held over the interval since the last event.
  // $realtime is copied before scaling, because Verilator truncates it to whole units inside an expression.
  function automatic real now();
    real t;
    t = $realtime;
    return t * PS;
  endfunction

  task automatic advance;
    real t, h, dv0, dz0, dv1, dz1, v1, z1, f0, f1;
    t = now();
    while (t_last < t) begin
      h = t - t_last;
      if (h > STEP) h = STEP;
      slope(vctrl, vz, dv0, dz0);
      v1 = vctrl + h * dv0;
      z1 = vz + h * dz0;
      slope(v1, z1, dv1, dz1);
      f0 = oscillator(vctrl);
      vctrl = vctrl + 0.5 * h * (dv0 + dv1);
      vz = vz + 0.5 * h * (dz0 + dz1);
      if (vctrl < 0.0) vctrl = 0.0;
      if (vctrl > vdd) vctrl = vdd;
      f1 = oscillator(vctrl);
      theta = theta + 0.5 * h * (f0 + f1) / RATIO;
      t_last = t_last + h;
    end
    f_osc = oscillator(vctrl);
    i_pump = pump_current(vctrl);
    vc_low = vctrl < window_low;
    vc_high = vctrl > window_high;
  endtask

  // START
  initial begin
    read_params();
    vctrl = preset_level;
    vz = preset_level;
    theta = 0.5;
    next_half = 2;
    t_last = 0.0;
    up = 1'b0;
    dn = 1'b0;
    up_late = 1'b0;
    dn_late = 1'b0;
    fb = 1'b0;
    fb_edges = 0;
    phase_slip = 1'b0;
    phase_error = 0.0;
    loaded = 1'b1;
    advance();
  end

  // START PHASE
  // A bench that starts the loop from a known phase calls this at time 0, before the first edge. Edges whose
  // oscillator crossing lies before time 0 are still in the divider, so they are scheduled here.
  task automatic start_phase(real first_edge);
    real rate;
    rate = oscillator(vctrl) / RATIO;
    if (rate <= 0.0 || first_edge <= now() || first_edge > now() + 0.5 / rate)
      $fatal(1, "pll_model: a first fb edge at %g s is not within the first half cycle", first_edge);
    theta = 1.0 - (first_edge - div_delay - now()) * rate;
    next_half = 2;
    while (next_half / 2.0 <= theta) begin
      divider_edge(next_half % 2 == 0, (next_half / 2.0 - theta) / rate + div_delay);
      next_half++;
    end
  endtask

  // DIVIDER EDGES
  // Every wake lands on the next half cycle of theta when it falls within STEP.
  task automatic divider_edge(bit rising, real delay);
    fork begin
      #(delay / PS);
      fb = rising;
      if (rising) fb_edges++;
    end join_none
  endtask

  initial begin
    real wait_time, rate, remaining;
    wait (loaded);
    forever begin
      rate = f_osc / RATIO;
      wait_time = STEP;
      remaining = next_half / 2.0 - theta;
      if (rate > 0.0 && remaining / rate < wait_time) wait_time = remaining / rate;
      if (wait_time > 1e-15) #(wait_time / PS);
      else #(1e-3);
      advance();
      if (rate > 0.0 && theta >= next_half / 2.0 - 1e-15 * rate) begin
        divider_edge(next_half % 2 == 0, div_delay);
        next_half++;
      end
    end
  end

  // CONTROL INPUTS
  always @(en or preset or band) if (loaded) advance();

  // PFD
  task automatic pfd_reset;
    phase_error = t_dn_on - t_up_on;
    fork begin
      #(pfd_reset_width / PS);
      advance();
      up = 1'b0;
      dn = 1'b0;
      advance();
    end join_none
  endtask

  always @(posedge ref_clk) if (loaded) begin
    advance();
    if (!up) begin
      up = 1'b1;
      t_up_on = now();
      if (dn) pfd_reset();
    end
    advance();
    fork begin #(pfd_sample_delay / PS) up_late = up; end join_none
    fork begin #(pfd_flag_delay / PS) phase_slip = up_late | dn_late; end join_none
  end

  always @(posedge fb) if (loaded) begin
    advance();
    if (!dn) begin
      dn = 1'b1;
      t_dn_on = now();
      if (up) pfd_reset();
    end
    advance();
    fork begin #(pfd_sample_delay / PS) dn_late = dn; end join_none
  end

endmodule
/* verilator lint_on BLKSEQ */
/* verilator lint_on SYNCASYNCNET */
/* verilator lint_on ZERODLY */
/* verilator lint_on UNUSEDSIGNAL */
