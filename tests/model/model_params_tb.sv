`timescale 1ps/1fs

// Prints the tables and sums that the parameter folder and case file give, as name = value.
module model_params_tb;

  import model_params::*;
  import case_params::*;

  logic [STREAM_BITS-1:0] single;
  logic [STREAM_BITS-1:0] double;
  real                    launch_ps;

  initial begin
    string folder;
    string path;
    if (!$value$plusargs("params=%s", folder)) $fatal(1, "+params=DIR missing");
    if (!$value$plusargs("case=%s", path)) $fatal(1, "+case=FILE missing");
    read_parameter_folder(folder);
    read_case_file(path);

    // delay line and trim tables
    foreach (clock_ps[code]) $display("clock_ps_%0d = %0.4f", code, clock_ps[code]);
    foreach (trim_mv[trim]) $display("trim_mv_%0d = %0.4f", trim, trim_mv[trim]);
    $display("groups = %0d", groups);

    // slot 40 alone, then slots 40 and 41; slot s sits at stream position 60 - s
    single = '0;
    single[20] = 1'b1;
    double = single;
    double[19] = 1'b1;
    launch_ps = 1000.0;
    for (int step = 0; step <= 40; step++) begin
      $display("pulse_at_%0d = %0.4f", step * 5,
               response_sum(PULSE, single, 60, launch_ps, launch_ps + 40.0 * ui_ps + 5.0 * real'(step)));
      $display("double_at_%0d = %0.4f", step * 5,
               response_sum(PULSE, double, 60, launch_ps, launch_ps + 40.0 * ui_ps + 5.0 * real'(step)));
      $display("xtalk_at_%0d = %0.4f", step * 5,
               response_sum(CROSSTALK, single, 60, launch_ps, launch_ps + 40.0 * ui_ps + 5.0 * real'(step)));
    end
    $display("pulse_at_103 = %0.4f", response_sum(PULSE, single, 60, launch_ps, launch_ps + 40.0 * ui_ps + 103.0));

    // ripple a quarter period in
    $display("ripple_quarter_mv = %0.4f", ripple_at(0.25e6 / ripple_mhz, 0.0));

    // the case
    $display("seed = %0d", seed);
    $display("noise_mv = %0.4f", noise_mv);
    $display("jitter_ps = %0.4f", jitter_ps);
    foreach (skew_ps[lane])
      $display("lane_%0d = %0.4f %0.4f %0.4f %0d %0d %0d", lane, skew_ps[lane], offset_even_mv[lane],
               offset_odd_mv[lane], tx_phase[lane], rx_phase[lane], sign_stuck[lane]);
    $display("word_phase = %0d", word_phase);
    foreach (lock_offset_ps[lane])
      $display("mismatch_%0d = %0.4f %0.4f", lane, lock_offset_ps[lane], comp_offset_mv[lane]);
    $display("ends = %0d %0d %0.4f", train_at, run_at, drift_us);
    $display("drift_ends_ps = %0.4f %0.4f", drift_fast_ps, drift_slow_ps);
    $finish;
  end

endmodule
