// Start-up sequencer: bias and oscillator, band search, lock, calibration and run, with relock.
module seq #(
  parameter int START_CYCLES   = 116,     // bias and oscillator start, 1.5 us
  parameter int PRESET_CYCLES  = 320,     // least preset time, 4.1 us
  parameter int WINDOW_CYCLES  = 64,      // vctrl window flag held before a relock
  parameter int ACQUIRE_CYCLES = 2048     // lock expected within 26 us of the preset release
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       cal_auto,
  input  logic       cal_request,         // one cycle
  input  logic       relock_request,      // one cycle
  input  logic       search_done,
  input  logic       lock,
  input  logic       lost,
  input  logic       vc_low,              // synchronised
  input  logic       vc_high,
  input  logic       cal_finished,        // one cycle
  output logic       en,
  output logic       preset,
  output logic       search_start,        // one cycle
  output logic       lock_enable,
  output logic       cal_start,           // one cycle
  output logic       cal_run,
  output logic [2:0] state_code,
  output logic [7:0] relocks
);

  typedef enum logic [2:0] {OFF, STARTING, SEARCHING, HOLDING, ACQUIRING, CALIBRATING, RUNNING} state_t;

  state_t      state;
  logic [11:0] timer;
  logic [8:0]  preset_timer;
  logic [6:0]  window_timer;
  logic        cal_pending;

  logic window_flag, window_held, preset_done, relock;

  assign window_flag = vc_low | vc_high;
  assign window_held = window_timer == 7'(WINDOW_CYCLES - 1) && window_flag;
  assign preset_done = preset_timer == 9'(PRESET_CYCLES);
  assign relock      = lost || window_held || relock_request;
  assign state_code  = state;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      timer        <= '0;
      preset_timer <= '0;
      window_timer <= '0;
      cal_pending  <= 1'b0;
      en           <= 1'b0;
      preset       <= 1'b1;
      search_start <= 1'b0;
      lock_enable  <= 1'b0;
      cal_start    <= 1'b0;
      cal_run      <= 1'b0;
      relocks      <= '0;
    end else begin
      search_start <= 1'b0;
      cal_start    <= 1'b0;

      // PRESET AND WINDOW TIMERS
      if (!preset)                                   preset_timer <= '0;
      else if (!preset_done)                         preset_timer <= preset_timer + 1'b1;
      if (preset || !window_flag || window_held)     window_timer <= '0;
      else                                           window_timer <= window_timer + 1'b1;

      if (cal_request) cal_pending <= 1'b1;

      if (!enable) begin
        state       <= OFF;
        en          <= 1'b0;
        preset      <= 1'b1;
        lock_enable <= 1'b0;
        cal_run     <= 1'b0;
        cal_pending <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            en          <= 1'b1;
            preset      <= 1'b1;
            timer       <= '0;
            cal_pending <= cal_auto;
            state       <= STARTING;
          end

          STARTING:
            if (timer == 12'(START_CYCLES - 1)) begin
              search_start <= 1'b1;
              state        <= SEARCHING;
            end else begin
              timer <= timer + 1'b1;
            end

          SEARCHING:
            if (search_done) state <= HOLDING;

          // The preset must stay on for about 4 us in all, because R1 C1 is 0.6 to
          // 0.8 us and C1 would otherwise start away from the preset level.
          HOLDING:
            if (preset_done) begin
              preset      <= 1'b0;
              lock_enable <= 1'b1;
              timer       <= '0;
              state       <= ACQUIRING;
            end

          ACQUIRING:
            if (window_held || relock_request || timer == 12'(ACQUIRE_CYCLES - 1)) begin
              preset       <= 1'b1;
              lock_enable  <= 1'b0;
              search_start <= 1'b1;
              relocks      <= relocks + (relocks != 8'hff);
              state        <= SEARCHING;
            end else if (lock) begin
              if (cal_pending || cal_request) begin
                cal_start   <= 1'b1;
                cal_run     <= 1'b1;
                cal_pending <= 1'b0;
                state       <= CALIBRATING;
              end else begin
                state <= RUNNING;
              end
            end else begin
              timer <= timer + 1'b1;
            end

          CALIBRATING:
            if (relock) begin
              // An interrupted calibration runs again after the relock.
              preset       <= 1'b1;
              lock_enable  <= 1'b0;
              cal_run      <= 1'b0;
              cal_pending  <= 1'b1;
              search_start <= 1'b1;
              relocks      <= relocks + (relocks != 8'hff);
              state        <= SEARCHING;
            end else if (cal_finished) begin
              cal_run <= 1'b0;
              state   <= RUNNING;
            end

          RUNNING:
            if (relock) begin
              preset       <= 1'b1;
              lock_enable  <= 1'b0;
              search_start <= 1'b1;
              relocks      <= relocks + (relocks != 8'hff);
              state        <= SEARCHING;
            end else if (cal_pending || cal_request) begin
              cal_start   <= 1'b1;
              cal_run     <= 1'b1;
              cal_pending <= 1'b0;
              state       <= CALIBRATING;
            end

          default: state <= OFF;
        endcase
      end
    end

endmodule
