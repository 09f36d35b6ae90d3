module rx_control import golane_pkg::*; (
  input  logic                          clk_word,
  input  logic                          rst_n,

  output lane_cmd_e [LANES-1:0]         lane_cmd,
  output logic [LANES-1:0]              lane_cmd_toggle,
  output logic [LANES-1:0][4:0]         lane_logical,
  input  logic [LANES-1:0]              lane_done_toggle,
  input  lane_status_t [LANES-1:0]      lane_status,
  input  logic [LANES-1:0][6:0]         lane_code_gray,
  input  logic [LANES-1:0]              lane_pinned,
  input  logic [LANES-1:0][15:0]        lane_word,
  input  logic [LANES-1:0]              lane_word_marker,

  output logic [LOGICAL_LANES-1:0][15:0] word,
  output logic                          word_valid,
  output logic                          link_up,
  output logic                          link_failed,

  input  logic [7:0]                    reg_addr,
  input  logic                          reg_write,
  input  logic [31:0]                   reg_wdata,
  output logic [31:0]                   reg_rdata,

  output logic                          sb_out_clk,
  output logic                          sb_out_data,
  input  logic                          sb_in_clk,
  input  logic                          sb_in_data
);

  logic rst_sync_n;

  reset_sync u_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_sync_n));

  // lane boundary, inputs
  logic [LANES-1:0][15:0]   word_in_q;
  logic [LANES-1:0]         marker_in_q;
  lane_status_t [LANES-1:0] status_in_q;
  lane_status_t [LANES-1:0] status_q;
  logic [LANES-1:0]         done_sync, done_seen_q, done_q;
  logic [LANES-1:0]         pinned_sync;
  logic [LANES-1:0][6:0]    code_sync;
  logic [LANES-1:0][6:0]    live_code;

  always_ff @(posedge clk_word or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      word_in_q <= '0;
      marker_in_q <= '0;
      status_in_q <= '0;
    end else begin
      word_in_q <= lane_word;
      marker_in_q <= lane_word_marker;
      status_in_q <= lane_status;
    end
  end

  for (genvar i = 0; i < LANES; i++) begin : g_lane_sync
    sync_bit u_done_sync (.clk(clk_word), .rst_n(rst_sync_n), .d(lane_done_toggle[i]), .q(done_sync[i]));
    sync_bit u_pinned_sync (.clk(clk_word), .rst_n(rst_sync_n), .d(lane_pinned[i]), .q(pinned_sync[i]));
    for (genvar b = 0; b < 7; b++) begin : g_code_bit
      sync_bit u_code_sync (.clk(clk_word), .rst_n(rst_sync_n), .d(lane_code_gray[i][b]), .q(code_sync[i][b]));
    end
  end

  // Status is held from before the toggle flips. It is taken one cycle after the edge is seen,
  // so status_in_q has settled for a whole cycle even if the lane drives it from its own clock.
  logic [LANES-1:0] done_edge_q;

  always_ff @(posedge clk_word or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      done_seen_q <= '0;
      done_edge_q <= '0;
      done_q <= '0;
      status_q <= '0;
    end else begin
      done_seen_q <= done_sync;
      done_edge_q <= done_sync ^ done_seen_q;
      done_q <= done_edge_q;
      for (int i = 0; i < LANES; i++) begin
        if (done_edge_q[i]) status_q[i] <= status_in_q[i];
      end
    end
  end

  // live code from gray
  for (genvar i = 0; i < LANES; i++) begin : g_live_code
    assign live_code[i][6] = code_sync[i][6];
    for (genvar b = 0; b < 6; b++) begin : g_bit
      assign live_code[i][b] = live_code[i][b + 1] ^ code_sync[i][b];
    end
  end

  // sideband
  logic    sb_send, sb_busy, sb_valid, sb_parity_error;
  sb_msg_t sb_msg, sb_rx_msg;
  logic [7:0] parity_errors_q;

  sideband_tx u_sideband_tx (
    .clk     (clk_word),
    .rst_n   (rst_n),
    .send    (sb_send),
    .msg     (sb_msg),
    .busy    (sb_busy),
    .sb_clk  (sb_out_clk),
    .sb_data (sb_out_data)
  );

  sideband_rx u_sideband_rx (
    .clk          (clk_word),
    .rst_n        (rst_n),
    .sb_clk       (sb_in_clk),
    .sb_data      (sb_in_data),
    .valid        (sb_valid),
    .parity_error (sb_parity_error),
    .msg          (sb_rx_msg)
  );

  always_ff @(posedge clk_word or negedge rst_sync_n) begin
    if (!rst_sync_n) parity_errors_q <= '0;
    else if (sb_parity_error && parity_errors_q != '1) parity_errors_q <= parity_errors_q + 8'd1;
  end

  // sequencer
  logic                    retrain;
  logic [3:0]              timeout_scale;
  lane_cmd_e               issue_cmd;
  logic [LANES-1:0]        issue;
  logic [LANES-1:0]        repair_set;
  logic [LANES-1:0]        mapped;
  logic [4:0]              fail_a, fail_b, repair_count;
  logic                    fail_a_valid, fail_b_valid, repair_too_many;
  logic [LANES-1:0][4:0]   logical_of_physical;
  logic [LOGICAL_LANES-1:0][4:0] physical_of_logical;
  logic                    align_start, aligned, data_window;
  logic [LANES-1:0]        marker_seen;
  logic [LANES-1:0][1:0]   word_delay;
  logic [LANES-1:0][15:0]  aligned_word;
  logic                    aligned_valid;
  train_state_e            state, timeout_state;
  logic                    timed_out;
  fail_code_e [LANES-1:0]  fail_code;
  logic [4:0]              fail_count;
  logic [7:0]              resend_count;
  logic                    link_up_int, link_failed_int;

  training_sequencer u_sequencer (
    .clk           (clk_word),
    .rst_n         (rst_sync_n),
    .retrain       (retrain),
    .timeout_scale (timeout_scale),
    .lane_cmd      (issue_cmd),
    .lane_issue    (issue),
    .lane_done     (done_q),
    .lane_status   (status_q),
    .lane_pinned   (pinned_sync),
    .repair_set    (repair_set),
    .mapped        (mapped),
    .fail_a        (fail_a),
    .fail_a_valid  (fail_a_valid),
    .fail_b        (fail_b),
    .fail_b_valid  (fail_b_valid),
    .align_start   (align_start),
    .data_window   (data_window),
    .aligned       (aligned),
    .marker_seen   (marker_seen),
    .sb_send       (sb_send),
    .sb_msg        (sb_msg),
    .sb_busy       (sb_busy),
    .sb_valid      (sb_valid),
    .sb_rx_msg     (sb_rx_msg),
    .state         (state),
    .link_up       (link_up_int),
    .link_failed   (link_failed_int),
    .timed_out     (timed_out),
    .timeout_state (timeout_state),
    .fail_code     (fail_code),
    .fail_count    (fail_count),
    .resend_count  (resend_count)
  );

  lane_repair u_repair (
    .failing             (repair_set),
    .fail_count          (repair_count),
    .too_many            (repair_too_many),
    .fail_a              (fail_a),
    .fail_a_valid        (fail_a_valid),
    .fail_b              (fail_b),
    .fail_b_valid        (fail_b_valid),
    .mapped              (mapped),
    .logical_of_physical (logical_of_physical),
    .physical_of_logical (physical_of_logical)
  );

  // The sequencer never latches more than two lanes for repair, so the count and its flag
  // are left to it.
  logic unused_repair;
  assign unused_repair = ^{repair_count, repair_too_many};

  word_align u_align (
    .clk        (clk_word),
    .rst_n      (rst_sync_n),
    .start      (align_start),
    .mapped     (mapped),
    .word_in    (word_in_q),
    .marker_in  (marker_in_q),
    .word_out   (aligned_word),
    .word_valid (aligned_valid),
    .aligned    (aligned),
    .seen       (marker_seen),
    .delay      (word_delay)
  );

  rx_registers u_registers (
    .clk           (clk_word),
    .rst_n         (rst_sync_n),
    .reg_addr      (reg_addr),
    .reg_write     (reg_write),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .retrain       (retrain),
    .timeout_scale (timeout_scale),
    .state         (state),
    .link_up       (link_up_int),
    .link_failed   (link_failed_int),
    .timeout_state (timeout_state),
    .timed_out     (timed_out),
    .fail_count    (fail_count),
    .fail_a        (fail_a),
    .fail_a_valid  (fail_a_valid),
    .fail_b        (fail_b),
    .fail_b_valid  (fail_b_valid),
    .resend_count  (resend_count),
    .parity_errors (parity_errors_q),
    .live_code     (live_code),
    .lane_status   (status_q),
    .pinned        (pinned_sync),
    .fail_code     (fail_code),
    .repaired      (repair_set),
    .word_delay    (word_delay),
    .marker_seen   (marker_seen),
    .logical_lane  (logical_of_physical)
  );

  // lane boundary, commands
  // cmd is set one cycle ahead of its toggle, so it is stable when the lane sees the flip.
  lane_cmd_e [LANES-1:0]   cmd_q;
  logic [LANES-1:0]        toggle_q, toggle_pending_q;
  logic [LANES-1:0][4:0]   logical_q;

  always_ff @(posedge clk_word or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      cmd_q <= {LANES{CMD_IDLE}};
      toggle_q <= '0;
      toggle_pending_q <= '0;
      logical_q <= {LANES{UNMAPPED}};
    end else begin
      toggle_q <= toggle_q ^ toggle_pending_q;
      toggle_pending_q <= issue;
      for (int i = 0; i < LANES; i++) begin
        if (issue[i]) cmd_q[i] <= issue_cmd;
      end
      logical_q <= logical_of_physical;
    end
  end

  assign lane_cmd = cmd_q;
  assign lane_cmd_toggle = toggle_q;
  assign lane_logical = logical_q;

  // logical lanes out
  // word_valid marks the data words once the link is up. The first data words come before
  // the link is up, while the state change is acknowledged, and after a failed check they
  // come with a lane that is about to be repaired, so they are dropped.
  logic [LOGICAL_LANES-1:0][15:0] word_q;
  logic                           word_valid_q;
  logic                           link_up_q, link_failed_q;

  always_ff @(posedge clk_word or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      word_q <= '0;
      word_valid_q <= 1'b0;
      link_up_q <= 1'b0;
      link_failed_q <= 1'b0;
    end else begin
      for (int k = 0; k < LOGICAL_LANES; k++) word_q[k] <= aligned_word[physical_of_logical[k]];
      word_valid_q <= aligned_valid && data_window && link_up_int;
      link_up_q <= link_up_int;
      link_failed_q <= link_failed_int;
    end
  end

  assign word = word_q;
  assign word_valid = word_valid_q;
  assign link_up = link_up_q;
  assign link_failed = link_failed_q;

endmodule
