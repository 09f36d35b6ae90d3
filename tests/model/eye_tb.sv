`timescale 1ps/1fs

// Eye of the model's own line equation: PRBS7 on a victim and on both neighbours (the same
// sequence shifted), the pad voltage at 128 phases from one UI before the pulse's peak to
// one UI after it, without noise or ripple. Prints the lowest one and highest zero at each.
module eye_tb;

  import model_params::*;
  import case_params::*;

  localparam int BITS = 127;
  localparam int STEPS = 128;

  logic [BITS-1:0]        victim;
  logic [STREAM_BITS-1:0] window;
  logic [STREAM_BITS-1:0] left;
  logic [STREAM_BITS-1:0] right;
  real                    peak_ps;
  real                    peak_mv;
  real                    delay_ps;
  real                    level_mv;
  real                    lowest_one [STEPS];
  real                    highest_zero [STEPS];

  initial begin
    string folder;
    string path;
    logic [6:0] state;
    if (!$value$plusargs("params=%s", folder)) $fatal(1, "+params=DIR missing");
    if (!$value$plusargs("case=%s", path)) $fatal(1, "+case=FILE missing");
    read_parameter_folder(folder);
    read_case_file(path);

    // PRBS7, b[n] = b[n-7] ^ b[n-6]
    state = 7'h5a;
    for (int n = 0; n < BITS; n++) begin
      victim[n] = state[6] ^ state[5];
      state = {state[5:0], victim[n]};
    end

    // the pulse's peak on its own grid
    peak_mv = -1.0e9;
    for (int k = 0; k < pulse_n; k++)
      if (pulse_mv[k] > peak_mv) begin
        peak_mv = pulse_mv[k];
        peak_ps = pulse_t0_ps + real'(k) * pulse_dt_ps;
      end
    $display("peak_ps = %0.3f", peak_ps);
    $display("peak_mv = %0.3f", peak_mv);

    // slot n of the window sits at position 255 - n, launched at n UI
    for (int step = 0; step < STEPS; step++) begin
      lowest_one[step] = 1.0e9;
      highest_zero[step] = -1.0e9;
    end
    for (int start = 0; start < 127; start++) begin
      for (int position = 0; position < STREAM_BITS; position++) begin
        window[position] = victim[(start + STREAM_BITS - 1 - position) % BITS];
        left[position] = victim[(start + 41 + STREAM_BITS - 1 - position) % BITS];
        right[position] = victim[(start + 83 + STREAM_BITS - 1 - position) % BITS];
      end
      for (int step = 0; step < STEPS; step++) begin
        delay_ps = peak_ps + (2.0 * real'(step) / real'(STEPS) - 1.0) * ui_ps;
        level_mv = baseline_mv + response_sum(PULSE, window, STREAM_BITS - 1, 0.0, 200.0 * ui_ps + delay_ps)
                 + response_sum(CROSSTALK, left, STREAM_BITS - 1, 0.0, 200.0 * ui_ps + delay_ps)
                 + response_sum(CROSSTALK, right, STREAM_BITS - 1, 0.0, 200.0 * ui_ps + delay_ps);
        if (window[STREAM_BITS - 201]) begin
          if (level_mv < lowest_one[step]) lowest_one[step] = level_mv;
        end else if (level_mv > highest_zero[step]) begin
          highest_zero[step] = level_mv;
        end
      end
    end
    for (int step = 0; step < STEPS; step++)
      $display("phase_ps %0.3f lowest_one_mv %0.3f highest_zero_mv %0.3f vref_mv %0.3f",
               (2.0 * real'(step) / real'(STEPS) - 1.0) * ui_ps, lowest_one[step], highest_zero[step], vref_mv);
    $finish;
  end

endmodule
