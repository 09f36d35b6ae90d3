`timescale 1ps/1fs

package model_params;

  localparam int LANES = 18;
  localparam int CODES = 95;
  localparam int TRIMS = 32;
  localparam int PARAMETER_KEYS = 34;

  // the pulse and crosstalk tables hold PHASES + 1 phases a UI, 8 bits a group
  localparam int STREAM_BITS = 256;
  localparam int PHASES = 64;
  localparam int PATTERNS = 256;
  localparam int MAX_GROUPS = 8;
  localparam int PULSE = 0;
  localparam int CROSSTALK = 1;

  // first ck6 rising edge at the TX driver input; every clock of the model counts from it
  localparam real FIRST_EDGE_PS = 100.0;

  // block-run figures
  real vdd_mv;
  real ui_ps;
  real vref_mv;
  real baseline_mv;
  real pulse_dt_ps;
  real pulse_t0_ps;
  int  pulse_n;
  int  xtalk_n;
  real flight_ps;
  real ckd_duty_pct;
  real aperture_ps;
  real det_gain_mv_per_ps;
  real det_offset_ps;
  real det_comp_offset_mv;
  int  det_polarity;
  real ripple_mv_pp;
  real ripple_mhz;
  real drift_fast_ps;
  real drift_slow_ps;

  real clock_ps [CODES];
  real trim_mv [TRIMS];
  real pulse_mv [];
  real xtalk_mv [];

  // Pulse sums over one group of 8 bits at one phase, for every bit pattern. The table is
  // static because Verilator keeps a dynamic array in a deque, which is slow to index.
  int  groups;
  real response_table [2 * (PHASES + 1) * MAX_GROUPS * PATTERNS];

  real parameter_value [PARAMETER_KEYS];
  bit  parameter_seen [PARAMETER_KEYS];

  // words of the line being read
  string first_word;
  string second_word;
  string third_word;
  int    word_count;

  function automatic string parameter_key(input int index);
    case (index)
      0:  return "vdd_mv";
      1:  return "ui_ps";
      2:  return "vref_mv";
      3:  return "baseline_mv";
      4:  return "pulse_dt_ps";
      5:  return "pulse_t0_ps";
      6:  return "pulse_n";
      7:  return "xtalk_n";
      8:  return "flight_ps";
      9:  return "clock_ps_c0";
      10: return "clock_ps_c12";
      11: return "clock_ps_c24";
      12: return "clock_ps_c35";
      13: return "clock_ps_c47";
      14: return "clock_ps_c59";
      15: return "clock_ps_c71";
      16: return "clock_ps_c83";
      17: return "clock_ps_c94";
      18: return "ckd_duty_pct";
      19: return "trim_mv_c0";
      20: return "trim_mv_c8";
      21: return "trim_mv_c16";
      22: return "trim_mv_c24";
      23: return "trim_mv_c31";
      24: return "aperture_ps";
      25: return "det_gain_mv_per_ps";
      26: return "det_offset_ps";
      27: return "det_comp_offset_mv";
      28: return "det_polarity";
      29: return "ripple_mv_pp";
      30: return "ripple_mhz";
      31: return "drift_fast_ps";
      32: return "drift_slow_ps";
      // read for the bench's lock spread; the model itself does not use it
      default: return "ckd_slope_mv_per_ps";
    endcase
  endfunction

  function automatic int clock_code(input int point);
    case (point)
      0: return 0;
      1: return 12;
      2: return 24;
      3: return 35;
      4: return 47;
      5: return 59;
      6: return 71;
      7: return 83;
      default: return 94;
    endcase
  endfunction

  function automatic int trim_code(input int point);
    case (point)
      0: return 0;
      1: return 8;
      2: return 16;
      3: return 24;
      default: return 31;
    endcase
  endfunction

  // line reading

  // space, tab, line feed, carriage return; Icarus reads "\r" as a plain r
  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  task automatic split_line(input string line);
    int i;
    int start;
    string word;
    word_count = 0;
    first_word = "";
    second_word = "";
    third_word = "";
    i = 0;
    while (i < line.len()) begin
      while (i < line.len() && is_space(line[i])) i++;
      start = i;
      while (i < line.len() && !is_space(line[i])) i++;
      if (i > start) begin
        word = line.substr(start, i - 1);
        if (word_count == 0) first_word = word;
        else if (word_count == 1) second_word = word;
        else if (word_count == 2) third_word = word;
        word_count++;
      end
    end
  endtask

  // a plain decimal number, optionally signed, with an optional exponent
  function automatic bit is_number(input string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_whole(input real value);
    return value == $floor(value) && value > -2147483648.0 && value < 2147483648.0;
  endfunction

  function automatic real folder_value(input string key);
    /* verilator unroll_disable */
    for (int index = 0; index < PARAMETER_KEYS; index++)
      if (parameter_key(index) == key) return parameter_value[index];
    $fatal(1, "model: no parameter %s", key);
    return 0.0;
  endfunction

  // model.txt

  task automatic read_model_file(input string path);
    int file;
    int number;
    int index;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    /* verilator unroll_disable */
    for (index = 0; index < PARAMETER_KEYS; index++) parameter_seen[index] = 0;
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      split_line(line);
      if (word_count == 0) continue;
      if (word_count != 2 || !is_number(second_word))
        $fatal(1, "model: %s:%0d: expected 'key value', got '%s'", path, number, line);
      index = 0;
      while (index < PARAMETER_KEYS && parameter_key(index) != first_word) index++;
      if (index == PARAMETER_KEYS) $fatal(1, "model: %s:%0d: unknown key %s", path, number, first_word);
      if (parameter_seen[index]) $fatal(1, "model: %s:%0d: key %s given twice", path, number, first_word);
      parameter_value[index] = second_word.atoreal();
      parameter_seen[index] = 1;
    end
    $fclose(file);
    /* verilator unroll_disable */
    for (index = 0; index < PARAMETER_KEYS; index++)
      if (!parameter_seen[index]) $fatal(1, "model: %s: key %s missing", path, parameter_key(index));
  endtask

  // pulse_mv.txt and xtalk_mv.txt, one number a line

  task automatic read_response_file(input string path, input int count, input int kind);
    int file;
    int number;
    int filled;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    if (kind == PULSE) pulse_mv = new[count];
    else xtalk_mv = new[count];
    number = 0;
    filled = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      split_line(line);
      if (word_count == 0) continue;
      if (word_count != 1 || !is_number(first_word))
        $fatal(1, "model: %s:%0d: expected one number, got '%s'", path, number, line);
      if (filled == count) $fatal(1, "model: %s: more than %0d values", path, count);
      if (kind == PULSE) pulse_mv[filled] = first_word.atoreal();
      else xtalk_mv[filled] = first_word.atoreal();
      filled++;
    end
    $fclose(file);
    if (filled != count) $fatal(1, "model: %s: %0d values, expected %0d", path, filled, count);
  endtask

  // responses between their grid points

  function automatic real pulse_at(input real delay_ps);
    real position;
    int  index;
    position = (delay_ps - pulse_t0_ps) / pulse_dt_ps;
    if (position < 0.0 || position > real'(pulse_n - 1)) return 0.0;
    index = $rtoi($floor(position));
    if (index >= pulse_n - 1) return pulse_mv[pulse_n - 1];
    return pulse_mv[index] + (position - real'(index)) * (pulse_mv[index + 1] - pulse_mv[index]);
  endfunction

  // the aggressor's step response holds its last value beyond the grid
  function automatic real xtalk_at(input real delay_ps);
    real position;
    int  index;
    position = (delay_ps - pulse_t0_ps) / pulse_dt_ps;
    if (position < 0.0) return 0.0;
    if (position >= real'(xtalk_n - 1)) return xtalk_mv[xtalk_n - 1];
    index = $rtoi($floor(position));
    return xtalk_mv[index] + (position - real'(index)) * (xtalk_mv[index + 1] - xtalk_mv[index]);
  endfunction

  // An aggressor's transitions d_j = b_j - b_(j-1) are rewritten as its bits times the
  // edge-pair response x(t) - x(t - UI), so both tables are indexed by plain bit patterns.
  function automatic real bit_response(input int kind, input real delay_ps);
    if (kind == PULSE) return pulse_at(delay_ps);
    return xtalk_at(delay_ps) - xtalk_at(delay_ps - ui_ps);
  endfunction

  task automatic build_response_tables();
    int  pulse_bits;
    int  xtalk_bits;
    int  base;
    int  lowest;
    real delay_ps;
    pulse_bits = $rtoi($floor(real'(pulse_n - 1) * pulse_dt_ps / ui_ps)) + 2;
    xtalk_bits = $rtoi($floor((real'(xtalk_n - 1) * pulse_dt_ps + ui_ps) / ui_ps)) + 2;
    groups = ((pulse_bits > xtalk_bits ? pulse_bits : xtalk_bits) + 7) / 8;
    if (groups > MAX_GROUPS)
      $fatal(1, "model: responses span %0d groups of 8 UI, at most %0d are held", groups, MAX_GROUPS);

    // each pattern adds its lowest bit to the pattern without it
    /* verilator unroll_disable */
    for (int kind = PULSE; kind <= CROSSTALK; kind++) begin
      /* verilator unroll_disable */
      for (int phase = 0; phase <= PHASES; phase++) begin
        /* verilator unroll_disable */
        for (int group = 0; group < groups; group++) begin
          base = ((kind * (PHASES + 1) + phase) * groups + group) * PATTERNS;
          response_table[base] = 0.0;
          /* verilator unroll_disable */
          for (int pattern = 1; pattern < PATTERNS; pattern++) begin
            lowest = 0;
            while (((pattern >> lowest) & 1) == 0) lowest++;
            delay_ps = pulse_t0_ps + (real'(phase) / real'(PHASES) + real'(8 * group + lowest)) * ui_ps;
            response_table[base + pattern] = response_table[base + (pattern & (pattern - 1))]
                                           + bit_response(kind, delay_ps);
          end
        end
      end
    end
  endtask

  // Sum of one lane's bit responses at time t. Bit position p of the stream holds the bit of
  // slot newest - p, and slot s leaves the driver input at launch_ps + s * UI. Floors are
  // taken by casts, because $floor costs microseconds a call in Icarus.
  function automatic real response_sum(input int kind, input logic [STREAM_BITS-1:0] stream,
                                       input int newest, input real launch_ps, input real time_ps);
    real cursor;
    real phase;
    real early_mv;
    real late_mv;
    int  latest;
    int  step;
    int  offset;
    int  base;
    int  pattern;
    cursor = (time_ps - launch_ps - pulse_t0_ps) / ui_ps;
    latest = int'(cursor);
    if (real'(latest) > cursor) latest--;
    phase = (cursor - real'(latest)) * real'(PHASES);
    step = int'(phase);
    if (real'(step) > phase) step--;
    if (step >= PHASES) step = PHASES - 1;
    offset = newest - latest;
    if (offset < 0 || offset + 8 * groups > STREAM_BITS)
      $fatal(1, "model: bit %0d needed at %0.3f ps, stream holds %0d down to %0d",
             latest, time_ps, newest, newest - STREAM_BITS + 1);

    // table rows of the phases on either side, then linear between them
    base = (kind * (PHASES + 1) + step) * groups * PATTERNS;
    early_mv = 0.0;
    late_mv = 0.0;
    for (int group = 0; group < groups; group++) begin
      pattern = int'(stream[offset + 8 * group +: 8]);
      early_mv += response_table[base + group * PATTERNS + pattern];
      late_mv += response_table[base + (groups + group) * PATTERNS + pattern];
    end
    return early_mv + (phase - real'(step)) * (late_mv - early_mv);
  endfunction

  // clock receiver and delay line, sampler trim

  task automatic build_point_tables();
    int  low;
    int  high;
    real low_value;
    real high_value;
    /* verilator unroll_disable */
    for (int point = 0; point < 8; point++) begin
      low = clock_code(point);
      high = clock_code(point + 1);
      low_value = folder_value($sformatf("clock_ps_c%0d", low));
      high_value = folder_value($sformatf("clock_ps_c%0d", high));
      for (int code = low; code <= high; code++)
        clock_ps[code] = low_value + real'(code - low) / real'(high - low) * (high_value - low_value);
    end
    /* verilator unroll_disable */
    for (int point = 0; point < 4; point++) begin
      low = trim_code(point);
      high = trim_code(point + 1);
      low_value = folder_value($sformatf("trim_mv_c%0d", low));
      high_value = folder_value($sformatf("trim_mv_c%0d", high));
      for (int trim = low; trim <= high; trim++)
        trim_mv[trim] = low_value + real'(trim - low) / real'(high - low) * (high_value - low_value);
    end
  endtask

  function automatic real ripple_at(input real time_ps, input real phase_rad);
    if (ripple_mv_pp == 0.0) return 0.0;
    return 0.5 * ripple_mv_pp * $sin(2.0 * 3.14159265358979 * ripple_mhz * 1.0e-6 * time_ps + phase_rad);
  endfunction

  // the pad: a lane's own pulses, scaled by its driver's supply ripple, and its neighbours' edges
  function automatic real line_mv(input real own_mv, input real neighbours_mv, input real time_ps,
                                  input real phase_rad);
    return baseline_mv + (1.0 + ripple_at(time_ps, phase_rad) / vdd_mv) * own_mv + neighbours_mv;
  endfunction

  task automatic read_parameter_folder(input string folder);
    read_model_file({folder, "/model.txt"});
    vdd_mv = folder_value("vdd_mv");
    ui_ps = folder_value("ui_ps");
    vref_mv = folder_value("vref_mv");
    baseline_mv = folder_value("baseline_mv");
    pulse_dt_ps = folder_value("pulse_dt_ps");
    pulse_t0_ps = folder_value("pulse_t0_ps");
    flight_ps = folder_value("flight_ps");
    ckd_duty_pct = folder_value("ckd_duty_pct");
    aperture_ps = folder_value("aperture_ps");
    det_gain_mv_per_ps = folder_value("det_gain_mv_per_ps");
    det_offset_ps = folder_value("det_offset_ps");
    det_comp_offset_mv = folder_value("det_comp_offset_mv");
    ripple_mv_pp = folder_value("ripple_mv_pp");
    ripple_mhz = folder_value("ripple_mhz");
    drift_fast_ps = folder_value("drift_fast_ps");
    drift_slow_ps = folder_value("drift_slow_ps");

    // counts and signs
    if (!is_whole(folder_value("pulse_n")) || folder_value("pulse_n") < 2.0)
      $fatal(1, "model: pulse_n must be a whole number of at least 2");
    if (!is_whole(folder_value("xtalk_n")) || folder_value("xtalk_n") < 2.0)
      $fatal(1, "model: xtalk_n must be a whole number of at least 2");
    if (folder_value("det_polarity") != 1.0 && folder_value("det_polarity") != -1.0)
      $fatal(1, "model: det_polarity must be 1 or -1");
    pulse_n = $rtoi(folder_value("pulse_n"));
    xtalk_n = $rtoi(folder_value("xtalk_n"));
    det_polarity = $rtoi(folder_value("det_polarity"));
    if (ui_ps <= 0.0 || pulse_dt_ps <= 0.0 || vdd_mv <= 0.0)
      $fatal(1, "model: ui_ps, pulse_dt_ps and vdd_mv must be positive");
    if (ckd_duty_pct <= 0.0 || ckd_duty_pct >= 100.0)
      $fatal(1, "model: ckd_duty_pct must lie between 0 and 100");

    read_response_file({folder, "/pulse_mv.txt"}, pulse_n, PULSE);
    read_response_file({folder, "/xtalk_mv.txt"}, xtalk_n, CROSSTALK);
    build_point_tables();
    build_response_tables();
  endtask

endpackage
