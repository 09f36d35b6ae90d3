`timescale 1ps/1fs

package case_params;

  import model_params::*;

  // random streams: 0 for the case's own draws, then one a lane
  localparam int RANDOM_STREAMS = 1 + LANES;
  localparam int CASE_KEYS = 26;

  int  seed;
  real noise_mv;
  real jitter_ps;
  real drift_ps_per_us;
  real drift_start_us;
  real skew_ps [LANES];
  real offset_even_mv [LANES];
  real offset_odd_mv [LANES];
  int  sign_stuck [LANES];
  int  tx_phase [LANES];
  int  rx_phase [LANES];
  real lock_offset_ps [LANES];
  real comp_offset_mv [LANES];
  real lock_sigma_ps;
  real comp_sigma_mv;
  int  train_at;
  int  run_at;
  real drift_us;
  real stuck_from_us;

  // not case keys: drawn from the seed
  int  word_phase;
  real ripple_phase_rad;

  longint unsigned random_state [RANDOM_STREAMS];
  real             spare [RANDOM_STREAMS];
  logic            spare_held [RANDOM_STREAMS];

  // given in the file, by key and lane
  real given_value [CASE_KEYS * (LANES + 1)];
  bit  given [CASE_KEYS * (LANES + 1)];

  // keys 11 to 17 belong to the bench; the model checks their lanes only
  function automatic string case_key(input int index);
    case (index)
      0:  return "seed";
      1:  return "noise_mv";
      2:  return "jitter_ps";
      3:  return "skew_ps";
      4:  return "offset_even_mv";
      5:  return "offset_odd_mv";
      6:  return "sign_stuck";
      7:  return "tx_phase";
      8:  return "rx_phase";
      9:  return "drift_ps_per_us";
      10: return "drift_start_us";
      11: return "sb_delay_ps";
      12: return "data_zero";
      13: return "data_words";
      14: return "expect_link_up";
      15: return "expect_fail";
      16: return "expect_repaired";
      17: return "max_time_us";
      18: return "lock_offset_ps";
      19: return "comp_offset_mv";
      20: return "lock_sigma_ps";
      21: return "comp_sigma_mv";
      22: return "train_at";
      23: return "run_at";
      24: return "drift_us";
      default: return "stuck_from_us";
    endcase
  endfunction

  function automatic bit per_lane(input int index);
    return (index >= 3 && index <= 8) || index == 15 || index == 18 || index == 19;
  endfunction

  // seed, sign_stuck, tx_phase, rx_phase, train_at, run_at
  function automatic bit whole_valued(input int index);
    return index == 0 || (index >= 6 && index <= 8) || index == 22 || index == 23;
  endfunction

  // splitmix64, identical in every simulator

  function automatic real uniform(input int stream);
    longint unsigned mixed;
    random_state[stream % RANDOM_STREAMS] = random_state[stream % RANDOM_STREAMS] + 64'h9e3779b97f4a7c15;
    mixed = random_state[stream % RANDOM_STREAMS];
    mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
    mixed = mixed ^ (mixed >> 31);
    return real'(mixed >> 11) / 9007199254740992.0;
  endfunction

  // Box-Muller, both values of a pair used in turn; the two draws are separate statements
  // because the order in which arguments are evaluated is not fixed
  function automatic real gaussian(input int stream);
    real radius;
    real angle;
    if (spare_held[stream % RANDOM_STREAMS]) begin
      spare_held[stream % RANDOM_STREAMS] = 1'b0;
      return spare[stream % RANDOM_STREAMS];
    end
    radius = $sqrt(-2.0 * $ln(1.0 - uniform(stream)));
    angle = 2.0 * 3.14159265358979 * uniform(stream);
    spare[stream % RANDOM_STREAMS] = radius * $sin(angle);
    spare_held[stream % RANDOM_STREAMS] = 1'b1;
    return radius * $cos(angle);
  endfunction

  function automatic int entry(input int index, input int lane);
    return index * (LANES + 1) + (lane < 0 ? LANES : lane);
  endfunction

  function automatic real case_value(input int index, input int lane, input real default_value);
    return given[entry(index, lane)] ? given_value[entry(index, lane)] : default_value;
  endfunction

  task automatic read_case_file(input string path);
    int  file;
    int  number;
    int  index;
    int  lane;
    real lane_value;
    real value;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    for (index = 0; index < CASE_KEYS * (LANES + 1); index++) given[index] = 0;
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      split_line(line);
      if (word_count == 0 || first_word[0] == "#") continue;
      if (word_count != 3 || !is_number(second_word) || !is_number(third_word))
        $fatal(1, "model: %s:%0d: expected 'key lane value', got '%s'", path, number, line);
      index = 0;
      while (index < CASE_KEYS && case_key(index) != first_word) index++;
      if (index == CASE_KEYS) $fatal(1, "model: %s:%0d: unknown key %s", path, number, first_word);
      lane_value = second_word.atoreal();
      if (!is_whole(lane_value)) $fatal(1, "model: %s:%0d: lane %s is not a whole number", path, number, second_word);
      lane = $rtoi(lane_value);
      if (per_lane(index) && (lane < 0 || lane >= LANES))
        $fatal(1, "model: %s:%0d: %s needs a lane from 0 to %0d", path, number, first_word, LANES - 1);
      if (!per_lane(index) && lane != -1)
        $fatal(1, "model: %s:%0d: %s is global, its lane must be -1", path, number, first_word);
      value = third_word.atoreal();
      if (whole_valued(index) && !is_whole(value))
        $fatal(1, "model: %s:%0d: %s must be a whole number", path, number, first_word);
      if ((index == 6 && (value < 0.0 || value > 2.0)) || ((index == 7 || index == 8) && (value < 0.0 || value > 3.0)))
        $fatal(1, "model: %s:%0d: %s %s out of range", path, number, first_word, third_word);
      if ((index == 22 || index == 23) && (value < -1.0 || value > 1.0))
        $fatal(1, "model: %s:%0d: %s must be -1, 0 or 1", path, number, first_word);
      if ((index == 1 || index == 2 || (index >= 20 && index != 22 && index != 23)) && value < 0.0)
        $fatal(1, "model: %s:%0d: %s must not be negative", path, number, first_word);
      if (given[entry(index, lane)]) $fatal(1, "model: %s:%0d: %s for lane %0d given twice", path, number, first_word, lane);
      given_value[entry(index, lane)] = value;
      given[entry(index, lane)] = 1;
    end
    $fclose(file);
    if (!given[entry(0, -1)]) $fatal(1, "model: %s: key seed missing", path);

    // defaults are drawn in a fixed order whatever the file sets, so one knob moves no other
    seed = $rtoi(given_value[entry(0, -1)]);
    random_state[0] = longint'(seed);
    for (int stream = 0; stream < RANDOM_STREAMS; stream++) spare_held[stream] = 1'b0;
    /* verilator unroll_disable */
    for (lane = 0; lane < LANES; lane++)
      random_state[1 + lane] = longint'(seed) ^ ((longint'(lane) + 64'd1) * 64'h632be59bd9b4e019);
    noise_mv = case_value(1, -1, 1.0);
    jitter_ps = case_value(2, -1, 0.5);
    drift_ps_per_us = case_value(9, -1, 0.0);
    drift_start_us = case_value(10, -1, 0.0);
    /* verilator unroll_disable */
    for (lane = 0; lane < LANES; lane++) begin
      value = -40.0 + 80.0 * uniform(0);
      skew_ps[lane] = case_value(3, lane, value);
      value = 15.0 * gaussian(0);
      offset_even_mv[lane] = case_value(4, lane, value);
      value = 15.0 * gaussian(0);
      offset_odd_mv[lane] = case_value(5, lane, value);
      value = $floor(4.0 * uniform(0));
      tx_phase[lane] = $rtoi(case_value(7, lane, value));
      value = $floor(4.0 * uniform(0));
      rx_phase[lane] = $rtoi(case_value(8, lane, value));
      sign_stuck[lane] = $rtoi(case_value(6, lane, 0.0));
    end
    word_phase = $rtoi($floor(8.0 * uniform(0)));
    ripple_phase_rad = 2.0 * 3.14159265358979 * uniform(0);

    // detector mismatch, drawn after everything above so that older cases keep their draws
    lock_sigma_ps = case_value(20, -1, 0.0);
    comp_sigma_mv = case_value(21, -1, 0.0);
    /* verilator unroll_disable */
    for (lane = 0; lane < LANES; lane++) begin
      value = lock_sigma_ps * gaussian(0);
      lock_offset_ps[lane] = case_value(18, lane, value);
      value = comp_sigma_mv * gaussian(0);
      comp_offset_mv[lane] = case_value(19, lane, value);
    end

    // supply and temperature: -1 at 0.735 V and 0 C, 1 at 0.665 V and 105 C, 0 the corner's
    train_at = $rtoi(case_value(22, -1, 0.0));
    run_at = $rtoi(case_value(23, -1, 0.0));
    drift_us = case_value(24, -1, 1.0);
    stuck_from_us = case_value(25, -1, 0.0);
  endtask

endpackage
