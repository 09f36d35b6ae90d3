`timescale 1ps/1ps

module rx_control_tb;
  import golane_pkg::*;

  localparam int CLOCK_PS = 1334;

  logic clk_word = 1'b0;
  logic rst_n = 1'b0;
  int   cycle = 0;

  always #(CLOCK_PS / 2) clk_word = !clk_word;
  always @(posedge clk_word) cycle <= cycle + 1;

  // scenario
  int          ack_mode = 0;
  logic [17:0] nolock = '0;
  logic [17:0] trimfail = '0;
  logic [17:0] nomarker = '0;
  logic [17:0] checkerr = '0;
  logic [17:0] pin = '0;
  logic [17:0] late = '0;
  int          margin_case = 0;
  int          same_marker = 0;
  int          scale = 0;
  int          retrain = 0;
  int          max_cycles = 20000;

  // lanes
  lane_cmd_e [17:0]    lane_cmd;
  logic [17:0]         lane_cmd_toggle;
  logic [17:0][4:0]    lane_logical;
  logic [17:0]         lane_done_toggle;
  lane_status_t [17:0] lane_status;
  logic [17:0][6:0]    lane_code_gray;
  logic [17:0]         lane_pinned;
  logic [17:0][15:0]   lane_word;
  logic [17:0]         lane_word_marker;

  int          latency [0:17];
  logic [6:0]  lock_code [0:17];
  logic [6:0]  ui_codes [0:17];
  logic [6:0]  pass_low [0:17];
  logic [6:0]  pass_high [0:17];
  int          marker_delay [0:17];

  logic [15:0][15:0] word;
  logic        word_valid, link_up, link_failed;
  logic [7:0]  reg_addr = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;
  logic        sb_out_clk, sb_out_data, sb_in_clk, sb_in_data;
  logic        marker_go;

  rx_control u_dut (
    .clk_word         (clk_word),
    .rst_n            (rst_n),
    .lane_cmd         (lane_cmd),
    .lane_cmd_toggle  (lane_cmd_toggle),
    .lane_logical     (lane_logical),
    .lane_done_toggle (lane_done_toggle),
    .lane_status      (lane_status),
    .lane_code_gray   (lane_code_gray),
    .lane_pinned      (lane_pinned),
    .lane_word        (lane_word),
    .lane_word_marker (lane_word_marker),
    .word             (word),
    .word_valid       (word_valid),
    .link_up          (link_up),
    .link_failed      (link_failed),
    .reg_addr         (reg_addr),
    .reg_write        (reg_write),
    .reg_wdata        (reg_wdata),
    .reg_rdata        (reg_rdata),
    .sb_out_clk       (sb_out_clk),
    .sb_out_data      (sb_out_data),
    .sb_in_clk        (sb_in_clk),
    .sb_in_data       (sb_in_data)
  );

  rx_control_responder u_responder (
    .sb_rx_clk  (sb_out_clk),
    .sb_rx_data (sb_out_data),
    .sb_tx_clk  (sb_in_clk),
    .sb_tx_data (sb_in_data),
    .ack_mode   (ack_mode),
    .marker_go  (marker_go)
  );

  for (genvar i = 0; i < 18; i++) begin : g_lane
    rx_control_lane_stub u_lane (
      .clk_word       (clk_word),
      .rst_n          (rst_n),
      .cmd            (lane_cmd[i]),
      .cmd_toggle     (lane_cmd_toggle[i]),
      .logical_lane   (lane_logical[i]),
      .done_toggle    (lane_done_toggle[i]),
      .status         (lane_status[i]),
      .code_gray      (lane_code_gray[i]),
      .pinned         (lane_pinned[i]),
      .word           (lane_word[i]),
      .word_marker    (lane_word_marker[i]),
      .marker_go      (marker_go),
      .latency        (latency[i]),
      .trim_fail_odd  (trimfail[i]),
      .will_lock      (!nolock[i]),
      .lock_code      (lock_code[i]),
      .ui_codes       (ui_codes[i]),
      .pass_low       (pass_low[i]),
      .pass_high      (pass_high[i]),
      .marker_missing (nomarker[i]),
      .marker_delay   (marker_delay[i]),
      .check_errors   (checkerr[i] ? 16'd3 : 16'd0),
      .pin_in_data    (pin[i])
    );
  end

  // lane results
  initial begin
    void'($value$plusargs("ack_mode=%d", ack_mode));
    void'($value$plusargs("nolock=%h", nolock));
    void'($value$plusargs("trimfail=%h", trimfail));
    void'($value$plusargs("nomarker=%h", nomarker));
    void'($value$plusargs("checkerr=%h", checkerr));
    void'($value$plusargs("pin=%h", pin));
    void'($value$plusargs("late=%h", late));
    void'($value$plusargs("margin=%d", margin_case));
    void'($value$plusargs("same_marker=%d", same_marker));
    void'($value$plusargs("scale=%d", scale));
    void'($value$plusargs("retrain=%d", retrain));
    void'($value$plusargs("max_cycles=%d", max_cycles));
    for (int i = 0; i < 18; i++) begin
      latency[i] = 250 + 9 * i;
      lock_code[i] = 7'd47;
      ui_codes[i] = 7'd32;
      pass_low[i] = 7'd30;
      pass_high[i] = 7'd64;
      marker_delay[i] = 6 + (i * 7) % 4;

      if (same_marker != 0) marker_delay[i] = 6;

      // outside the four-word window of the first marker
      if (late[i]) marker_delay[i] = 14;
    end

    // lock close to the guard: ui_codes 30 gives a guard of 3 codes
    if (margin_case == 1) begin
      ui_codes[5] = 7'd30;
      pass_low[5] = 7'd46;
      ui_codes[9] = 7'd30;
      pass_high[9] = 7'd49;
      ui_codes[13] = 7'd30;
      pass_low[13] = 7'd44;
      ui_codes[14] = 7'd30;
      pass_high[14] = 7'd50;
    end

    // rounding of the guard: 29 codes give 3, 28 give 2, 43 give 4
    if (margin_case == 2) begin
      ui_codes[3] = 7'd29;
      pass_high[3] = 7'd49;
      ui_codes[4] = 7'd28;
      pass_high[4] = 7'd49;
      ui_codes[6] = 7'd43;
      pass_low[6] = 7'd44;
      ui_codes[7] = 7'd43;
      pass_low[7] = 7'd43;
    end
  end

  // register port
  task automatic reg_read(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk_word);
    reg_addr = address;
    @(negedge clk_word);
    value = reg_rdata;
  endtask

  task automatic reg_store(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk_word);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  // state changes, each checked against the acknowledgements sent
  int   state_log [0:63];
  int   state_count = 0;
  int   order_errors = 0;
  logic [3:0] state_seen = ST_RESET;
  int   link_up_cycle = -1;

  function automatic logic state_acked(input logic [3:0] value);
    logic found;
    found = 1'b0;
    for (int f = 0; f < u_responder.acked_count; f++) begin
      if (u_responder.acked_frames[f][22:19] == MSG_STATE
          && u_responder.acked_frames[f][4:1] == value) found = 1'b1;
    end
    return found;
  endfunction

  always @(posedge clk_word) begin
    if (!$isunknown(u_dut.state) && u_dut.state != state_seen) begin
      state_seen <= u_dut.state;
      state_log[state_count] = u_dut.state;
      state_count = state_count + 1;
      if (u_dut.state != ST_RESET && u_dut.state != ST_LINKUP && u_dut.state != ST_FAILED
          && !state_acked(u_dut.state)) begin
        order_errors = order_errors + 1;
        $display("error: state %0d before its acknowledgement", u_dut.state);
      end
    end
    if (link_up && link_up_cycle < 0) link_up_cycle = cycle;
  end

  // work time of each state up to its exit announcement, against its time-out
  int work_time [0:15];
  logic phase_seen = 1'b0;

  initial for (int s = 0; s < 16; s++) work_time[s] = -1;

  always @(posedge clk_word) begin
    phase_seen <= u_dut.u_sequencer.phase_q;
    if (u_dut.u_sequencer.phase_q == 1'b1 && phase_seen == 1'b0)
      work_time[u_dut.u_sequencer.state_q] = int'(u_dut.u_sequencer.timer_q);
  end

  // data words: every logical lane carries its own index and the same word count
  int   data_checked = 0;
  int   data_errors = 0;
  int   first_index = -1;
  int   valid_cycle = -1;
  logic valid_q = 1'b0;
  logic [11:0] index_q;

  always @(posedge clk_word) begin
    valid_q <= word_valid;
    if (word_valid) begin
      if (!valid_q) begin
        first_index = word[0][11:0];
        if (valid_cycle < 0) valid_cycle = cycle;
        if (word[0][11:0] < DATA_START) begin
          data_errors = data_errors + 1;
          $display("error: first valid word has count %0d, before the data", word[0][11:0]);
        end
      end else if (word[0][11:0] != index_q + 12'd1) begin
        data_errors = data_errors + 1;
      end
      index_q <= word[0][11:0];
      for (int k = 0; k < 16; k++) begin
        if (word[k] != {4'(k), word[0][11:0]}) begin
          data_errors = data_errors + 1;
          if (data_errors < 8) $display("error: logical lane %0d word %h", k, word[k]);
        end
      end
      data_checked = data_checked + 1;
    end
  end

  // expected buffer delays: up to the latest mapped lane
  int delay_errors = 0;

  task automatic check_delays();
    int latest;
    latest = 0;
    for (int i = 0; i < 18; i++) begin
      if (u_dut.mapped[i] && marker_delay[i] > latest) latest = marker_delay[i];
    end
    for (int i = 0; i < 18; i++) begin
      if (u_dut.mapped[i] && u_dut.word_delay[i] != 2'(latest - marker_delay[i])) begin
        delay_errors = delay_errors + 1;
        $display("error: lane %0d delay %0d", i, u_dut.word_delay[i]);
      end
    end
  endtask

  // run
  initial begin
    logic [31:0] value;
    logic [31:0] fields [0:3];
    int   settle;
    int   retrained;
    int   failed_cycle;
    failed_cycle = -1;
    retrained = 0;
    settle = 0;

    repeat (5) @(posedge clk_word);
    rst_n = 1'b1;
    repeat (8) @(posedge clk_word);
    if (scale != 0) reg_store(8'h03, 32'(scale));

    while (cycle < max_cycles) begin
      @(posedge clk_word);
      if (link_failed && failed_cycle < 0) failed_cycle = cycle;
      if (link_failed) settle = settle + 1;
      if (settle > 2000) break;
      if (link_up && data_checked >= 256) begin
        if (retrain != 0 && retrained == 0) begin
          check_delays();
          retrained = 1;
          $display("retrain_cycle = %0d", cycle);
          reg_store(8'h00, 32'd1);
          wait (!link_up);
          data_checked = 0;
          link_up_cycle = -1;
          valid_cycle = -1;
        end else begin
          break;
        end
      end
    end

    if (link_up) check_delays();

    $write("states =");
    for (int s = 0; s < state_count; s++) $write(" %0d", state_log[s]);
    $write("\n");
    $write("frames =");
    for (int f = 0; f < u_responder.frame_count; f++) begin
      $write(" %h:%0h", u_responder.frames[f][31:28], u_responder.frames[f][22:1]);
    end
    $write("\n");
    $write("work_time =");
    for (int s = 1; s < 9; s++) $write(" %0d", work_time[s]);
    $write("\n");
    $display("order_errors = %0d", order_errors);
    $display("sideband_parity_errors = %0d", u_responder.parity_errors);
    $display("markers_started = %0d", u_responder.markers_started);
    $display("link_up = %0d", link_up);
    $display("link_failed = %0d", link_failed);
    $display("link_up_cycle = %0d", link_up_cycle);
    $display("word_valid_cycle = %0d", valid_cycle);
    $display("first_index = %0d", first_index);
    $display("data_checked = %0d", data_checked);
    $display("data_errors = %0d", data_errors);
    $display("delay_errors = %0d", delay_errors);
    $display("failed_cycle = %0d", failed_cycle);
    $display("end_cycle = %0d", cycle);

    reg_read(8'h01, value);
    $display("status = 0x%08h", value);
    $display("state = %0d", value[3:0]);
    $display("timed_out = %0d", value[10]);
    $display("timeout_state = %0d", value[9:6]);
    $display("fail_count = %0d", value[15:11]);
    reg_read(8'h02, value);
    $display("map = 0x%08h", value);
    reg_read(8'h03, value);
    $display("timeout_scale = %0d", value[3:0]);
    reg_read(8'h04, value);
    $display("resends = %0d", value[7:0]);
    for (int n = 0; n < 18; n++) begin
      for (int f = 0; f < 4; f++) reg_read(8'(16 + 4 * n + f), fields[f]);
      $display("lane %0d code=0x%08h range=0x%08h trims=0x%08h failure=0x%08h fail=%0d repaired=%0d flagged=%0d",
               n, fields[0], fields[1], fields[2], fields[3], fields[3][2:0], fields[3][8], fields[3][9]);
    end
    $display("done");
    $finish;
  end

endmodule
