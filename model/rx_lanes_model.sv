`timescale 1ps/1fs

module rx_lanes_model
  import model_params::*;
  import case_params::*;
(
  input  logic [LANES-1:0][STREAM_BITS-1:0] line_bits,
  input  logic [LANES-1:0][31:0]            line_newest,
  input  logic [LANES-1:0][93:0]            code_u,
  input  logic [LANES-1:0][4:0]             trim_even,
  input  logic [LANES-1:0][4:0]             trim_odd,
  input  logic [LANES-1:0]                  cal,
  input  logic [LANES-1:0]                  det_en,
  output logic [LANES-1:0]                  rx_ck1g5,
  output logic [LANES-1:0][7:0]             des_q,
  output logic [LANES-1:0]                  sign,
  output logic [LANES-1:0]                  sign_valid
);

  // All lanes share one process, because Verilator writes a process out once for every
  // instance with each function copied in at every call. For the same reason each model
  // function below has one call site and its loops carry unroll_disable.

  localparam int EDGE_RING = 16;

  // deserializer and sign comparator outputs change this long after rx_ck1g5 rises
  // At 20 ps the lane logic's input flops under Verilator took the byte presented after the
  // edge at some edges, so a byte was lost and the next one taken twice. 100 ps is still
  // far inside the 667 ps period.
  localparam real OUTPUT_DELAY_PS = 100.0;

  // a crossing is bisected down to UI / 4, then refined by regula falsi
  localparam int BISECTION_STEPS = 2;
  localparam int CROSSING_STEPS = 11;
  localparam real CROSSING_MV = 0.05;

  // ckd edges of forwarded clock edge m, at index m modulo EDGE_RING
  real rise_ps [LANES][EDGE_RING];
  real fall_ps [LANES][EDGE_RING];

  // slot 0 of each lane leaves the driver input at launch_ps
  real launch_ps [LANES];

  // rx_divider and the next event of each lane
  int         divider_edge [LANES];
  int         byte_count [LANES];
  real        event_ps [LANES];
  logic       output_due [LANES];
  logic [7:0] byte_value [LANES];
  logic       word_valid [LANES];
  logic       word_sign [LANES];
  logic [1:0] pipe_valid [LANES];
  logic [1:0] pipe_sign [LANES];

  // sampler settings held over one byte
  logic [4:0] trim_even_q [LANES];
  logic [4:0] trim_odd_q [LANES];
  logic       cal_q [LANES];
  logic       det_en_q [LANES];

  // Delays come from the parameter folder, so Verilator cannot tell that they are positive;
  // the check stands in for its warning. Times are rounded to the femtosecond.
  task automatic wait_until(input real time_ps);
    if (time_ps < $realtime - 0.001) $fatal(1, "model: event at %0.3f ps is already past at %0.3f ps", time_ps, $realtime);
    // verilator lint_off ZERODLY
    if (time_ps > $realtime) #(time_ps - $realtime);
    // verilator lint_on ZERODLY
  endtask

  function automatic int ring(input int edge_index);
    return ((edge_index % EDGE_RING) + EDGE_RING) % EDGE_RING;
  endfunction

  function automatic logic [4:0] known_trim(input logic [4:0] trim);
    return $isunknown(trim) ? 5'd16 : trim;
  endfunction

  // channel: own pulses, supply ripple on the driver, edges of the two neighbours
  function automatic real pad_voltage(input int lane, input real time_ps);
    real own_mv;
    real neighbours_mv;
    own_mv = response_sum(PULSE, line_bits[lane], int'(line_newest[lane]), launch_ps[lane], time_ps);
    neighbours_mv = 0.0;
    /* verilator unroll_disable */
    for (int neighbour = lane - 1; neighbour <= lane + 1; neighbour += 2)
      if (neighbour >= 0 && neighbour < LANES)
        neighbours_mv += response_sum(CROSSTALK, line_bits[neighbour], int'(line_newest[neighbour]),
                                      launch_ps[neighbour], time_ps);
    return line_mv(own_mv, neighbours_mv, time_ps, ripple_phase_rad);
  endfunction

  // clock receiver and delay line

  function automatic real drift_ps(input real time_ps);
    real since_us;
    since_us = 1.0e-6 * time_ps - drift_start_us;
    return since_us > 0.0 ? drift_ps_per_us * since_us : 0.0;
  endfunction

  function automatic real end_drift_ps(input int at);
    if (at < 0) return drift_fast_ps;
    if (at > 0) return drift_slow_ps;
    return 0.0;
  endfunction

  // Supply and temperature scale the whole clock path alike, by the drift of the middle code
  // from training's end of the range to the running end, over drift_us from drift_start_us.
  function automatic real path_scale(input real time_ps);
    real moved;
    moved = 1.0e-6 * time_ps - drift_start_us;
    if (moved <= 0.0) moved = 0.0;
    else if (moved >= drift_us) moved = 1.0;
    else moved = moved / drift_us;
    return 1.0 + (end_drift_ps(train_at) + moved * (end_drift_ps(run_at) - end_drift_ps(train_at)))
               / clock_ps[CODES / 2];
  endfunction

  function automatic real edge_jitter_ps(input int lane);
    if (jitter_ps == 0.0) return 0.0;
    return jitter_ps * gaussian(1 + lane);
  endfunction

  // both ckd edges of forwarded edges first to last, at the code the line holds now
  task automatic delay_line(input int lane, input int first_edge, input int last_edge);
    logic [93:0] units;
    real         source_ps;
    real         delay_ps;
    /* verilator unroll_disable */
    for (int edge_index = first_edge; edge_index <= last_edge; edge_index++) begin
      source_ps = FIRST_EDGE_PS + 2.0 * real'(edge_index) * ui_ps;
      units = code_u[lane];
      delay_ps = flight_ps + clock_ps[$countones(units)] * path_scale(source_ps) + drift_ps(source_ps);
      rise_ps[lane][ring(edge_index)] = source_ps + delay_ps + edge_jitter_ps(lane);
      fall_ps[lane][ring(edge_index)] = source_ps + delay_ps + 0.02 * ckd_duty_pct * ui_ps + edge_jitter_ps(lane);
    end
  endtask

  // samplers and deserializers: the byte decided on the four ckd periods before edge m,
  // bit 2k by the even sampler on a rise, bit 2k + 1 by the odd one on the fall after it
  function automatic logic [7:0] deserializer(input int lane, input int edge_index);
    logic [7:0] value;
    real        decision_ps;
    real        input_mv;
    real        threshold_mv;
    /* verilator unroll_disable */
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      if (bit_index % 2 == 0) begin
        decision_ps = rise_ps[lane][ring(edge_index - 4 + bit_index / 2)] + aperture_ps;
        threshold_mv = trim_mv[trim_even_q[lane]] + offset_even_mv[lane];
      end else begin
        decision_ps = fall_ps[lane][ring(edge_index - 4 + bit_index / 2)] + aperture_ps;
        threshold_mv = trim_mv[trim_odd_q[lane]] + offset_odd_mv[lane];
      end
      input_mv = cal_q[lane] ? vref_mv : pad_voltage(lane, decision_ps);
      if (noise_mv > 0.0) input_mv += noise_mv * gaussian(1 + lane);
      value[bit_index] = input_mv - vref_mv - threshold_mv > 0.0;
    end
    return value;
  endfunction

  // phase detector

  // the line's crossing of vref between two ckd edges
  function automatic real crossing_time(input int lane, input real early_ps, input real early_mv,
                                        input real late_ps, input real late_mv);
    real retained_ps;
    real retained_mv;
    real latest_ps;
    real latest_mv;
    real trial_ps;
    real trial_mv;
    retained_ps = early_ps;
    retained_mv = early_mv;
    latest_ps = late_ps;
    latest_mv = late_mv;
    /* verilator unroll_disable */
    for (int step = 0; step < CROSSING_STEPS; step++) begin

      // bisection first, then regula falsi (Illinois)
      if (step < BISECTION_STEPS) trial_ps = 0.5 * (retained_ps + latest_ps);
      else trial_ps = (retained_ps * latest_mv - latest_ps * retained_mv) / (latest_mv - retained_mv);
      trial_mv = pad_voltage(lane, trial_ps) - vref_mv;
      if (step >= BISECTION_STEPS && trial_mv < CROSSING_MV && trial_mv > -CROSSING_MV) return trial_ps;

      if ((trial_mv > 0.0) != (latest_mv > 0.0)) begin
        retained_ps = latest_ps;
        retained_mv = latest_mv;
      end else if (step >= BISECTION_STEPS) begin
        retained_mv = 0.5 * retained_mv;
      end
      latest_ps = trial_ps;
      latest_mv = trial_mv;
    end
    return (retained_ps * latest_mv - latest_ps * retained_mv) / (latest_mv - retained_mv);
  endfunction

  // Word of the 16 bits decided on the eight ckd periods before edge m. Bit j is retimed on
  // its own ckd edge (rise for even j, fall for odd j) and bit -1 on the fall before the
  // word. Transitions into bits of the word's parity up to bit 13 are accepted, each adding
  // UP - UI/2 to the pump's charge.
  function automatic logic phase_detector(input int lane, input int edge_index, input int parity);
    real  edge_ps [-1:13];
    real  level_mv [-1:13];
    real  crossing_ps;
    real  up_sum_ps;
    real  net_mv;
    logic late;
    /* verilator unroll_disable */
    for (int bit_index = -1; bit_index <= 13; bit_index++) begin
      if (bit_index % 2 == 0) edge_ps[bit_index] = rise_ps[lane][ring(edge_index - 8 + bit_index / 2)];
      else edge_ps[bit_index] = fall_ps[lane][ring(edge_index - 8 + (bit_index - 1) / 2)];
      level_mv[bit_index] = pad_voltage(lane, edge_ps[bit_index]) - vref_mv;
    end

    up_sum_ps = 0.0;
    /* verilator unroll_disable */
    for (int bit_index = parity; bit_index <= 13; bit_index += 2)
      if ((level_mv[bit_index] > 0.0) != (level_mv[bit_index - 1] > 0.0)) begin
        crossing_ps = crossing_time(lane, edge_ps[bit_index - 1], level_mv[bit_index - 1],
                                    edge_ps[bit_index], level_mv[bit_index]);
        up_sum_ps += edge_ps[bit_index] - crossing_ps - 0.5 * ui_ps - det_offset_ps - lock_offset_ps[lane];
      end

    // charge pump and sign comparator
    net_mv = det_gain_mv_per_ps * up_sum_ps + det_comp_offset_mv + comp_offset_mv[lane];
    late = net_mv > 0.0;
    if (sign_stuck[lane] != 0 && $realtime >= 1.0e6 * stuck_from_us) return sign_stuck[lane] == 2;
    return det_polarity > 0 ? late : !late;
  endfunction

  // rx_divider: rx_ck1g5 rises on ckd rise rx_phase + 4k and falls two ckd periods later
  task automatic divider_step(input int lane);
    int edge_index;
    edge_index = divider_edge[lane];
    if (!rx_ck1g5[lane]) begin
      byte_value[lane] = deserializer(lane, edge_index);
      word_valid[lane] = byte_count[lane] % 2 == 1 && det_en_q[lane];
      if (word_valid[lane]) word_sign[lane] = phase_detector(lane, edge_index, (byte_count[lane] / 2) % 2);
      byte_count[lane]++;

      // inputs are read before the logic sees this edge, so a code step moves later edges only
      trim_even_q[lane] = known_trim(trim_even[lane]);
      trim_odd_q[lane] = known_trim(trim_odd[lane]);
      cal_q[lane] = cal[lane] === 1'b1;
      det_en_q[lane] = det_en[lane] === 1'b1;
    end
    delay_line(lane, edge_index + 1, edge_index + 2);
    rx_ck1g5[lane] = !rx_ck1g5[lane];
    divider_edge[lane] = edge_index + 2;
    output_due[lane] = rx_ck1g5[lane];
    event_ps[lane] = rx_ck1g5[lane] ? $realtime + OUTPUT_DELAY_PS : rise_ps[lane][ring(edge_index + 2)];
  endtask

  // word_timing's latency: the word of bytes k and k + 1 is decided after byte k + 1, its sign
  // is retimed on ck1g5 and goes out with byte k + 3, and the strobe drops while det_en is low
  task automatic deserializer_output(input int lane);
    des_q[lane] = byte_value[lane];
    sign_valid[lane] = pipe_valid[lane][1] && det_en_q[lane];
    if (pipe_valid[lane][1]) sign[lane] = pipe_sign[lane][1];
    pipe_valid[lane] = {pipe_valid[lane][0], word_valid[lane]};
    pipe_sign[lane] = {pipe_sign[lane][0], word_sign[lane]};
    output_due[lane] = 1'b0;
    event_ps[lane] = rise_ps[lane][ring(divider_edge[lane])];
  endtask

  initial begin
    int lane;
    int computed_lanes;
    rx_ck1g5 = '0;
    des_q = '0;
    sign = '0;
    sign_valid = '0;
    #(FIRST_EDGE_PS);

    // Short tests may compute lanes 0 to N - 1 only (+model_lanes=N); the others stay quiet.
    if (!$value$plusargs("model_lanes=%d", computed_lanes)) computed_lanes = LANES;
    if (computed_lanes < 1 || computed_lanes > LANES) $fatal(1, "model: +model_lanes must lie from 1 to %0d", LANES);

    // the first word looks back nine ckd periods
    /* verilator unroll_disable */
    for (lane = 0; lane < LANES; lane++) begin
      launch_ps[lane] = FIRST_EDGE_PS + skew_ps[lane];
      divider_edge[lane] = rx_phase[lane] + 12;
      delay_line(lane, divider_edge[lane] - EDGE_RING + 1, divider_edge[lane]);
      event_ps[lane] = rise_ps[lane][ring(divider_edge[lane])];
      output_due[lane] = 1'b0;
      byte_count[lane] = 0;
      byte_value[lane] = '0;
      word_valid[lane] = 1'b0;
      word_sign[lane] = 1'b0;
      pipe_valid[lane] = '0;
      pipe_sign[lane] = '0;
      trim_even_q[lane] = 5'd16;
      trim_odd_q[lane] = 5'd16;
      cal_q[lane] = 1'b0;
      det_en_q[lane] = 1'b0;
    end

    // the lane with the earliest event goes next
    forever begin
      lane = 0;
      for (int other = 1; other < computed_lanes; other++)
        if (event_ps[other] < event_ps[lane]) lane = other;
      wait_until(event_ps[lane]);
      if (output_due[lane]) deserializer_output(lane);
      else divider_step(lane);
    end
  end

endmodule
