`timescale 1ps/1fs

module logic_tb;
  import golane_pkg::*;

  // case
  localparam int MAX_KEY = 32;
  string case_path;
  string case_name;
  real seed = -1;
  real sb_delay_ps = 0;
  real data_zero = 0;
  real data_words = 256;
  real expect_link_up = -1;
  real expect_repaired = -1;
  real max_time_us = 20;
  int expect_fail [LANES];

  // results
  int failures = 0;
  int checks = 0;
  real training_us = -1;

  // dies and model
  logic              clk_core, clk_word;
  logic              rst_n;
  logic [17:0]       tx_ck1g5, rx_ck1g5;
  logic [17:0][7:0]  ser_d, des_q;
  logic [17:0]       sign, sign_valid, cal, det_en;
  logic [17:0][93:0] code_u;
  logic [17:0][4:0]  trim_even, trim_odd;
  logic [15:0][15:0] core_word, rx_word;
  logic              word_valid, rx_link_up, link_failed, tx_link_up;
  logic [7:0]        reg_addr;
  logic              reg_write;
  logic [31:0]       reg_wdata, reg_rdata;
  logic              tx_sb_clk, tx_sb_data, rx_sb_clk, rx_sb_data;
  logic              tx_sb_clk_far, tx_sb_data_far, rx_sb_clk_far, rx_sb_data_far;

  link_model model (
    .clk_core, .tx_ck1g5, .ser_d,
    .clk_word, .rx_ck1g5, .des_q, .sign, .sign_valid,
    .code_u, .trim_even, .trim_odd, .cal, .det_en);

  tx_die tx (
    .clk_core, .rst_n, .core_word, .link_up(tx_link_up),
    .ser_ck1g5(tx_ck1g5), .ser_d,
    .sb_out_clk(tx_sb_clk), .sb_out_data(tx_sb_data),
    .sb_in_clk(rx_sb_clk_far), .sb_in_data(rx_sb_data_far));

  rx_die rx (
    .clk_word, .rst_n, .ck1g5(rx_ck1g5), .des_q, .sign, .sign_valid,
    .code_u, .trim_even, .trim_odd, .cal, .det_en,
    .word(rx_word), .word_valid, .link_up(rx_link_up), .link_failed,
    .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
    .sb_out_clk(rx_sb_clk), .sb_out_data(rx_sb_data),
    .sb_in_clk(tx_sb_clk_far), .sb_in_data(tx_sb_data_far));

  // sideband wires, the same delay both ways
  always @(tx_sb_clk) tx_sb_clk_far <= #(sb_delay_ps) tx_sb_clk;
  always @(tx_sb_data) tx_sb_data_far <= #(sb_delay_ps) tx_sb_data;
  always @(rx_sb_clk) rx_sb_clk_far <= #(sb_delay_ps) rx_sb_clk;
  always @(rx_sb_data) rx_sb_data_far <= #(sb_delay_ps) rx_sb_data;

  // case file, the bench's keys; the model reads its own and both know every key
  function automatic bit model_key(logic [8*MAX_KEY-1:0] key);
    return key == "noise_mv" || key == "jitter_ps" || key == "skew_ps"
        || key == "offset_even_mv" || key == "offset_odd_mv" || key == "sign_stuck"
        || key == "tx_phase" || key == "rx_phase" || key == "drift_ps_per_us"
        || key == "drift_start_us" || key == "lock_offset_ps" || key == "comp_offset_mv"
        || key == "lock_sigma_ps" || key == "comp_sigma_mv" || key == "train_at" || key == "run_at"
        || key == "drift_us" || key == "stuck_from_us";
  endfunction

  task automatic read_case();
    int file, count, lane, line_number;
    string line;
    logic [8*MAX_KEY-1:0] key;
    real value;
    for (int n = 0; n < LANES; n++) expect_fail[n] = int'(FAIL_NONE);
    if (!$value$plusargs("case=%s", case_path)) $fatal(1, "logic_tb: no +case=FILE");
    if (!$value$plusargs("name=%s", case_name)) case_name = case_path;
    file = $fopen(case_path, "r");
    if (file == 0) $fatal(1, "logic_tb: cannot open %s", case_path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      line_number++;
      if (count == 0 || line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %d %f", key, lane, value);
      if (count != 3) $fatal(1, "logic_tb: %s:%0d: garbled line", case_path, line_number);
      if (lane < -1 || lane >= LANES) $fatal(1, "logic_tb: %s:%0d: lane %0d", case_path, line_number, lane);
      if (key == "seed") seed = value;
      else if (key == "sb_delay_ps") sb_delay_ps = value;
      else if (key == "data_zero") data_zero = value;
      else if (key == "data_words") data_words = value;
      else if (key == "expect_link_up") expect_link_up = value;
      else if (key == "expect_repaired") expect_repaired = value;
      else if (key == "max_time_us") max_time_us = value;
      else if (key == "expect_fail") begin
        if (lane < 0) $fatal(1, "logic_tb: %s:%0d: expect_fail needs a lane", case_path, line_number);
        expect_fail[lane] = int'(value);
      end else if (!model_key(key)) begin
        $fatal(1, "logic_tb: %s:%0d: unknown key %0s", case_path, line_number, key);
      end
    end
    $fclose(file);
    if (seed < 0) $fatal(1, "logic_tb: %s: no seed", case_path);
    if (expect_link_up < 0) $fatal(1, "logic_tb: %s: no expect_link_up", case_path);
  endtask

  // core words: a hash of seed, lane and cycle, so that any word can be recomputed
  function automatic logic [15:0] sent_word(int lane, int cycle);
    logic [31:0] x;
    if (data_zero != 0) return 16'h0000;
    x = 32'(int'(seed)) * 32'h9e3779b1 ^ 32'(lane) * 32'h85ebca6b ^ 32'(cycle) * 32'hc2b2ae35;
    x = x ^ (x >> 15);
    x = x * 32'h2c1b3c6d;
    x = x ^ (x >> 12);
    x = x * 32'h297a2d39;
    x = x ^ (x >> 15);
    return x[15:0];
  endfunction

  int core_cycle = 0;
  always @(posedge clk_core) begin
    core_cycle <= core_cycle + 1;
    for (int k = 0; k < LOGICAL_LANES; k++) core_word[k] <= sent_word(k, core_cycle + 1);
  end

  task automatic check(bit condition, string what);
    checks++;
    assert (condition) else begin
      failures++;
      $display("logic_tb: %s: FAILED %s at %0.3f us", case_name, what, $realtime / 1e6);
    end
  endtask

  // data: every logical lane equals what was sent, with one latency for all
  int first_cycle = -1;
  int latency = 0;
  int compared = 0;
  int rx_cycle = 0;
  int errors_seen = 0;
  always @(posedge clk_word) begin
    rx_cycle <= rx_cycle + 1;
    if (rst_n && word_valid && compared < int'(data_words)) begin
      if (first_cycle < 0) begin
        if (data_zero != 0) begin
          first_cycle = rx_cycle;
        end else begin
          for (int n = core_cycle; n > core_cycle - 4096 && n > 0 && first_cycle < 0; n--)
            if (rx_word[0] == sent_word(0, n) && rx_word[1] == sent_word(1, n)) begin
              first_cycle = rx_cycle;
              latency = rx_cycle - n;
            end
          if (first_cycle < 0) check(0, "first data word found among the words sent");
        end
      end
      if (first_cycle >= 0) begin
        for (int k = 0; k < LOGICAL_LANES; k++)
          if (rx_word[k] != sent_word(k, rx_cycle - latency)) begin
            errors_seen++;
            if (errors_seen <= 4)
              $display("logic_tb: %s: logical lane %0d word %0d reads %h, sent %h, at %0.4f us", case_name,
                       k, compared, rx_word[k], sent_word(k, rx_cycle - latency), $realtime / 1e6);
          end
        compared++;
      end
    end
  end

  // training trace: every lane's live code and the sequencer's state, at each change
  int trace_file = 0;
  int traced_code [LANES];
  int traced_state = -1;
  initial begin
    string trace_path;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "logic_tb: cannot write %s", trace_path);
      for (int n = 0; n < LANES; n++) traced_code[n] = -1;
    end
  end

  always @(code_u or rx.u_control.state) begin
    if (trace_file != 0) begin
      if (int'(rx.u_control.state) != traced_state) begin
        traced_state = int'(rx.u_control.state);
        $fwrite(trace_file, "%0.3f state %0d\n", $realtime / 1e3, traced_state);
      end
      for (int n = 0; n < LANES; n++)
        if ($countones(code_u[n]) != traced_code[n]) begin
          traced_code[n] = $countones(code_u[n]);
          $fwrite(trace_file, "%0.3f lane %0d %0d\n", $realtime / 1e3, n, traced_code[n]);
        end
    end
  end

  // registers
  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk_word) reg_addr = address;
    @(negedge clk_word);
    @(negedge clk_word) value = reg_rdata;
  endtask

  // every lane's record, for the bench to read
  task automatic record_lane(input int lane, output bit pinned);
    logic [31:0] code, range, trims, failure;
    read_register(8'(8'h10 + 4 * lane), code);
    read_register(8'(8'h11 + 4 * lane), range);
    read_register(8'(8'h12 + 4 * lane), trims);
    read_register(8'(8'h13 + 4 * lane), failure);
    pinned = code[17];
    $display("logic_lane %s lane %0d code %0d lock %0d locked %0d pinned %0d low %0d high %0d ui %0d trim_even %0d trim_odd %0d failure %0d repaired %0d",
             case_name, lane, code[6:0], code[14:8], code[16], code[17], range[6:0], range[14:8],
             range[22:16], trims[4:0], trims[12:8], failure[2:0], failure[8]);
  endtask

  task automatic show_lane(input int lane);
    logic [31:0] code, range, trims, failure;
    read_register(8'(8'h10 + 4 * lane), code);
    read_register(8'(8'h11 + 4 * lane), range);
    read_register(8'(8'h12 + 4 * lane), trims);
    read_register(8'(8'h13 + 4 * lane), failure);
    $display("logic_tb: %s: lane %0d code %0d lock %0d locked %0d pinned %0d pass %0d to %0d ui %0d trims %0d %0d check_errors %0d",
             case_name, lane, code[6:0], code[14:8], code[16], code[17], range[6:0], range[14:8],
             range[22:16], trims[4:0], trims[12:8], failure[31:16]);
  endtask

  initial begin
    logic [31:0] status, failure;
    int repaired;
    int pinned_lanes;
    bit pinned;
    real limit;

    read_case();
    rst_n = 0;
    reg_addr = 0;
    reg_write = 0;
    reg_wdata = 0;
    tx_sb_clk_far = 0;
    tx_sb_data_far = 0;
    rx_sb_clk_far = 0;
    rx_sb_data_far = 0;
    #20000 rst_n = 1;

    // training
    limit = max_time_us * 1e6;
    while ($realtime < limit && !rx_link_up && !link_failed) #1000;
    if (rx_link_up) training_us = ($realtime - 20000) / 1e6;
    check(rx_link_up == (expect_link_up != 0), "link_up as expected");
    check(!(rx_link_up && link_failed), "link_up and link_failed never together");
    if (case_params::train_at != case_params::run_at)
      check(rx_link_up && $realtime / 1e6 < case_params::drift_start_us, "link up before the drift starts");

    // data
    if (rx_link_up) begin
      while ($realtime < limit && compared < int'(data_words)) #1000;
      check(compared == int'(data_words), "every data word compared");
      check(errors_seen == 0, "data words equal those sent");
      check(tx_link_up, "TX die in data mode");
    end

    // lane records
    repaired = 0;
    for (int n = 0; n < LANES; n++) begin
      read_register(8'(8'h13 + 4 * n), failure);
      if (failure[8]) repaired++;
      check(int'(failure[2:0]) == expect_fail[n], $sformatf("lane %0d failure code %0d, expected %0d",
            n, failure[2:0], expect_fail[n]));
      if (int'(failure[2:0]) != expect_fail[n]) show_lane(n);
    end
    if (expect_repaired >= 0) check(repaired == int'(expect_repaired), $sformatf("%0d lanes repaired", repaired));
    read_register(8'h01, status);
    pinned_lanes = 0;
    for (int n = 0; n < LANES; n++) begin
      record_lane(n, pinned);
      pinned_lanes += int'(pinned);
    end
    if (trace_file != 0) $fclose(trace_file);

    $display("logic_case %s seed %0d failures %0d checks %0d training_us %0.3f state %0d repaired %0d pinned %0d words %0d word_errors %0d",
             case_name, int'(seed), failures, checks, training_us, status[3:0], repaired, pinned_lanes, compared, errors_seen);
    $finish;
  end

endmodule
