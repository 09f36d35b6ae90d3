module training_sequencer import golane_pkg::*; (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          retrain,
  input  logic [3:0]                    timeout_scale,

  output lane_cmd_e                     lane_cmd,
  output logic [LANES-1:0]              lane_issue,
  input  logic [LANES-1:0]              lane_done,
  input  lane_status_t [LANES-1:0]      lane_status,
  input  logic [LANES-1:0]              lane_pinned,

  output logic [LANES-1:0]              repair_set,
  input  logic [LANES-1:0]              mapped,
  input  logic [4:0]                    fail_a,
  input  logic                          fail_a_valid,
  input  logic [4:0]                    fail_b,
  input  logic                          fail_b_valid,

  output logic                          align_start,
  output logic                          data_window,
  input  logic                          aligned,
  input  logic [LANES-1:0]              marker_seen,

  output logic                          sb_send,
  output sb_msg_t                       sb_msg,
  input  logic                          sb_busy,
  input  logic                          sb_valid,
  input  sb_msg_t                       sb_rx_msg,

  output train_state_e                  state,
  output logic                          link_up,
  output logic                          link_failed,
  output logic                          timed_out,
  output train_state_e                  timeout_state,
  output fail_code_e [LANES-1:0]        fail_code,
  output logic [4:0]                    fail_count,
  output logic [7:0]                    resend_count
);

  localparam int RESET_WORDS = 64;
  localparam int ACK_WAIT = 256;
  localparam int ATTEMPTS = 4;
  localparam int TIMER_BITS = 28;

  typedef enum logic {
    PH_WORK,
    PH_ANNOUNCE
  } phase_e;

  // sequencer state
  train_state_e                 state_q, state_d;
  train_state_e                 next_q, next_d;
  phase_e                       phase_q, phase_d;
  logic [1:0]                   step_q, step_d;
  logic [TIMER_BITS-1:0]        timer_q, timer_d;
  logic [TIMER_BITS-1:0]        limit;
  logic                         has_limit;
  logic                         expired;
  lane_cmd_e                    cmd_q, cmd_d;
  logic [LANES-1:0]             issue_q, issue_d;
  logic [LANES-1:0]             wait_q, wait_d;
  logic [LANES-1:0]             locked_q, locked_d;
  fail_code_e [LANES-1:0]       fail_q, fail_d;
  logic [LANES-1:0]             repair_q, repair_d;
  logic [CODE_BITS-1:0]         ui_widest;
  logic                         timed_out_q, timed_out_d;
  train_state_e                 timeout_state_q, timeout_state_d;
  logic                         align_start_q, align_start_d;
  logic                         link_up_q, link_failed_q;
  logic                         window_q;

  // message requests to the sender
  logic                         msg_start_q, msg_start_d;
  msg_type_e                    msg_kind_q, msg_kind_d;
  logic [21:0]                  msg_payload_q, msg_payload_d;

  // sender
  logic                         sender_active_q;
  logic                         sender_pending_q;
  logic                         sender_flight_q;
  logic [1:0]                   sender_attempt_q;
  logic [23:0]                  sender_wait_q;
  logic [23:0]                  ack_wait;
  msg_type_e                    sender_kind_q;
  logic [21:0]                  sender_payload_q;
  logic                         msg_done_q, msg_fail_q;
  logic                         send_q;
  sb_msg_t                      send_msg_q;
  logic [7:0]                   resend_q;
  logic                         ack_match;

  logic [LANES-1:0]             failing;
  logic [LANES-1:0]             margin_short;
  logic                         fail_link;
  logic                         fail_timeout;

  function automatic logic [4:0] count_ones(input logic [LANES-1:0] value);
    logic [4:0] total;
    total = '0;
    for (int i = 0; i < LANES; i++) total = total + 5'(value[i]);
    return total;
  endfunction

  // guard = ceil(0.07 * ui_codes), at most 9 codes for a 7-bit ui_codes
  function automatic logic [3:0] margin_guard(input logic [CODE_BITS-1:0] ui_codes);
    logic [9:0] scaled;
    logic [3:0] guard;
    scaled = 10'(ui_codes) * 10'd7;
    guard = '0;
    for (int k = 0; k < 9; k++) begin
      if (scaled > 10'(100 * k)) guard = 4'(k + 1);
    end
    return guard;
  endfunction

  function automatic logic margin_fails(input logic [CODE_BITS-1:0] lock_code,
                                        input logic [CODE_BITS-1:0] pass_low,
                                        input logic [CODE_BITS-1:0] pass_high,
                                        input logic [CODE_BITS-1:0] ui_codes);
    logic [7:0] guard;
    guard = 8'(margin_guard(ui_codes));
    return 8'(lock_code) < 8'(pass_low) + guard || 8'(pass_high) < 8'(lock_code) + guard;
  endfunction

  // widest UI that any lane measured
  always_comb begin
    ui_widest = '0;
    for (int i = 0; i < LANES; i++) begin
      if (lane_status[i].ui_codes > ui_widest) ui_widest = lane_status[i].ui_codes;
    end
  end

  // margin per lane
  // A lane whose own walk found no second lock point reads 0 codes a UI. It takes the guard
  // of the widest UI measured, because a guard of 0 would pass any lock inside its range.
  always_comb begin
    for (int i = 0; i < LANES; i++) begin
      margin_short[i] = margin_fails(lane_status[i].lock_code, lane_status[i].pass_low,
                                     lane_status[i].pass_high,
                                     lane_status[i].ui_codes != '0 ? lane_status[i].ui_codes : ui_widest);
    end
  end

  always_comb begin
    for (int i = 0; i < LANES; i++) failing[i] = fail_q[i] != FAIL_NONE;
  end

  // time-out of the state in effect
  always_comb begin
    has_limit = 1'b1;
    limit = '0;
    case (state_q)
      ST_LINKUP: limit = TIMER_BITS'(1024);
      ST_CAL:    limit = TIMER_BITS'(1024);
      ST_DESKEW: limit = TIMER_BITS'(1536);
      ST_UI:     limit = TIMER_BITS'(1920);
      ST_MARGIN: limit = TIMER_BITS'(1536);
      ST_REPAIR: limit = TIMER_BITS'(512);
      ST_MARKER: limit = TIMER_BITS'(512);
      ST_CHECK:  limit = TIMER_BITS'(CHECK_WORDS + 256);
      default:   has_limit = 1'b0;
    endcase
    limit = limit << timeout_scale;
  end

  assign expired = has_limit && timer_q >= limit;

  always_comb begin
    state_d = state_q;
    next_d = next_q;
    phase_d = phase_q;
    step_d = step_q;
    timer_d = (timer_q == '1) ? timer_q : timer_q + 1'b1;
    cmd_d = cmd_q;
    issue_d = '0;
    wait_d = wait_q;
    locked_d = locked_q;
    fail_d = fail_q;
    repair_d = repair_q;
    timed_out_d = timed_out_q;
    timeout_state_d = timeout_state_q;
    align_start_d = 1'b0;
    msg_start_d = 1'b0;
    msg_kind_d = msg_kind_q;
    msg_payload_d = msg_payload_q;
    fail_link = 1'b0;
    fail_timeout = 1'b0;

    // lane results, first failure wins
    for (int i = 0; i < LANES; i++) begin
      if (lane_done[i] && wait_q[i]) begin
        wait_d[i] = 1'b0;
        case (cmd_q)
          CMD_CAL: begin
            if ((lane_status[i].trim_fail_even || lane_status[i].trim_fail_odd) && fail_d[i] == FAIL_NONE)
              fail_d[i] = FAIL_TRIM_RANGE;
          end
          CMD_DESKEW: begin
            locked_d[i] = lane_status[i].locked;
            if (!lane_status[i].locked && fail_d[i] == FAIL_NONE) fail_d[i] = FAIL_NO_LOCK;
          end
          CMD_MARGIN: begin
            if (margin_short[i] && fail_d[i] == FAIL_NONE) fail_d[i] = FAIL_MARGIN;
          end
          CMD_ALIGN: begin
            if (mapped[i] && fail_d[i] == FAIL_NONE) begin
              if (!lane_status[i].aligned) fail_d[i] = FAIL_NO_MARKER;
              else if (lane_status[i].check_errors != '0) fail_d[i] = FAIL_CHECK;
            end
          end
          default: ;
        endcase
      end
    end

    // pinned lanes in data mode are flagged only
    if (state_q == ST_DATA) begin
      for (int i = 0; i < LANES; i++) begin
        if (lane_pinned[i] && fail_d[i] == FAIL_NONE) fail_d[i] = FAIL_PINNED;
      end
    end

    if (phase_q == PH_ANNOUNCE) begin
      // the change takes effect with its acknowledgement
      if (msg_done_q) begin
        state_d = next_q;
        phase_d = PH_WORK;
        step_d = '0;
        timer_d = '0;
      end else if (msg_fail_q) begin
        fail_link = 1'b1;
        fail_timeout = 1'b1;
      end
    end else begin
      case (state_q)
        ST_RESET: begin
          if (step_q == 2'd0) begin
            cmd_d = CMD_IDLE;
            issue_d = '1;
            step_d = 2'd1;
          end else if (timer_q >= TIMER_BITS'(RESET_WORDS - 1)) begin
            state_d = ST_LINKUP;
            step_d = '0;
            timer_d = '0;
          end
        end

        ST_LINKUP: begin
          if (step_q == 2'd0) begin
            msg_start_d = 1'b1;
            msg_kind_d = MSG_HELLO;
            msg_payload_d = '0;
            step_d = 2'd1;
          end else if (msg_done_q) begin
            next_d = ST_CAL;
            phase_d = PH_ANNOUNCE;
          end else if (expired) begin
            fail_link = 1'b1;
            fail_timeout = 1'b1;
          end
        end

        ST_CAL: begin
          if (step_q == 2'd0) begin
            cmd_d = CMD_CAL;
            issue_d = '1;
            wait_d = '1;
            step_d = 2'd1;
          end else if (wait_q == '0) begin
            next_d = ST_DESKEW;
            phase_d = PH_ANNOUNCE;
          end else if (expired) begin
            fail_link = 1'b1;
            fail_timeout = 1'b1;
          end
        end

        // A lane that does not lock never reports, so the time-out here ends the wait for it
        // and fails the lane alone.
        ST_DESKEW: begin
          if (step_q == 2'd0) begin
            cmd_d = CMD_DESKEW;
            issue_d = '1;
            wait_d = '1;
            locked_d = '0;
            step_d = 2'd1;
          end else if (wait_q == '0) begin
            next_d = ST_UI;
            phase_d = PH_ANNOUNCE;
          end else if (expired) begin
            for (int i = 0; i < LANES; i++) begin
              if (wait_q[i]) begin
                wait_d[i] = 1'b0;
                locked_d[i] = 1'b0;
                if (fail_d[i] == FAIL_NONE) fail_d[i] = FAIL_NO_LOCK;
              end
            end
            next_d = ST_UI;
            phase_d = PH_ANNOUNCE;
          end
        end

        ST_UI, ST_MARGIN: begin
          if (step_q == 2'd0) begin
            if (state_q == ST_UI) cmd_d = CMD_UI;
            else cmd_d = CMD_MARGIN;
            issue_d = locked_q;
            wait_d = locked_q;
            step_d = 2'd1;
          end else if (wait_q == '0) begin
            if (state_q == ST_UI) next_d = ST_MARGIN;
            else next_d = ST_REPAIR;
            phase_d = PH_ANNOUNCE;
          end else if (expired) begin
            fail_link = 1'b1;
            fail_timeout = 1'b1;
          end
        end

        ST_REPAIR: begin
          if (step_q == 2'd0) begin
            if (count_ones(failing) > 5'd2) begin
              fail_link = 1'b1;
            end else begin
              repair_d = failing;
              step_d = 2'd1;
            end
          end else if (step_q == 2'd1) begin
            msg_start_d = 1'b1;
            msg_kind_d = MSG_MAP;
            msg_payload_d = {10'd0, fail_b_valid, fail_b, fail_a_valid, fail_a};
            step_d = 2'd2;
          end else if (msg_done_q) begin
            next_d = ST_MARKER;
            phase_d = PH_ANNOUNCE;
          end else if (expired) begin
            fail_link = 1'b1;
            fail_timeout = 1'b1;
          end
        end

        // Every lane hunts before the TX is asked for the marker.
        ST_MARKER: begin
          if (step_q == 2'd0) begin
            align_start_d = 1'b1;
            cmd_d = CMD_ALIGN;
            issue_d = '1;
            wait_d = '1;
            step_d = 2'd1;
          end else if (step_q == 2'd1) begin
            msg_start_d = 1'b1;
            msg_kind_d = MSG_MARKER;
            msg_payload_d = {10'd0, DATA_START};
            step_d = 2'd2;
          end else if (step_q == 2'd2 && msg_done_q) begin
            step_d = 2'd3;
          end else if (step_q == 2'd3 && aligned) begin
            next_d = ST_CHECK;
            phase_d = PH_ANNOUNCE;
          end

          // Lanes that never saw the marker go to the spares like any failing lane, and
          // the repair sends the marker again. A time-out with no such lane, or one in the
          // sideband's part, still ends the link, so that training cannot go round for ever.
          if (expired && phase_d == PH_WORK) begin
            for (int i = 0; i < LANES; i++) begin
              if (mapped[i] && !marker_seen[i] && fail_d[i] == FAIL_NONE) fail_d[i] = FAIL_NO_MARKER;
            end
            if (step_q == 2'd3 && (mapped & ~marker_seen) != '0) begin
              next_d = ST_REPAIR;
              phase_d = PH_ANNOUNCE;
            end else begin
              fail_link = 1'b1;
              fail_timeout = 1'b1;
            end
          end
        end

        // a lane that fails the check is repaired, and the marker and check run again
        ST_CHECK: begin
          if ((wait_q & mapped) == '0) begin
            if ((failing & mapped) != '0) next_d = ST_REPAIR;
            else next_d = ST_DATA;
            phase_d = PH_ANNOUNCE;
          end else if (expired) begin
            for (int i = 0; i < LANES; i++) begin
              if (mapped[i] && wait_q[i] && fail_d[i] == FAIL_NONE) fail_d[i] = FAIL_CHECK;
            end
            next_d = ST_REPAIR;
            phase_d = PH_ANNOUNCE;
          end
        end

        default: ;
      endcase

      if (phase_d == PH_ANNOUNCE) begin
        msg_start_d = 1'b1;
        msg_kind_d = MSG_STATE;
        msg_payload_d = {18'd0, next_d};
      end
    end

    // ST_FAILED takes effect at once, because a dead sideband must not hold the link up; the
    // announcement is sent all the same.
    if (fail_link) begin
      state_d = ST_FAILED;
      phase_d = PH_WORK;
      step_d = '0;
      timed_out_d = fail_timeout;
      if (fail_timeout) timeout_state_d = state_q;
      msg_start_d = 1'b1;
      msg_kind_d = MSG_STATE;
      msg_payload_d = {18'd0, ST_FAILED};
    end

    if (retrain) begin
      state_d = ST_RESET;
      next_d = ST_RESET;
      phase_d = PH_WORK;
      step_d = '0;
      timer_d = '0;
      wait_d = '0;
      locked_d = '0;
      fail_d = {LANES{FAIL_NONE}};
      repair_d = '0;
      timed_out_d = 1'b0;
      timeout_state_d = ST_RESET;
      msg_start_d = 1'b0;
    end
  end

  // never more than the two spares
`ifndef SYNTHESIS
  always @(posedge clk or negedge rst_n) begin
    if (rst_n) begin
      assert (count_ones(repair_q) <= 5'd2)
        else $error("training_sequencer: %0d lanes mapped around", count_ones(repair_q));
    end
  end
`endif

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= ST_RESET;
      next_q <= ST_RESET;
      phase_q <= PH_WORK;
      step_q <= '0;
      timer_q <= '0;
      cmd_q <= CMD_IDLE;
      issue_q <= '0;
      wait_q <= '0;
      locked_q <= '0;
      fail_q <= {LANES{FAIL_NONE}};
      repair_q <= '0;
      timed_out_q <= 1'b0;
      timeout_state_q <= ST_RESET;
      align_start_q <= 1'b0;
      msg_start_q <= 1'b0;
      msg_kind_q <= MSG_HELLO;
      msg_payload_q <= '0;
      link_up_q <= 1'b0;
      link_failed_q <= 1'b0;
      window_q <= 1'b0;
    end else begin
      state_q <= state_d;
      next_q <= next_d;
      phase_q <= phase_d;
      step_q <= step_d;
      timer_q <= timer_d;
      cmd_q <= cmd_d;
      issue_q <= issue_d;
      wait_q <= wait_d;
      locked_q <= locked_d;
      fail_q <= fail_d;
      repair_q <= repair_d;
      timed_out_q <= timed_out_d;
      timeout_state_q <= timeout_state_d;
      align_start_q <= align_start_d;
      msg_start_q <= msg_start_d;
      msg_kind_q <= msg_kind_d;
      msg_payload_q <= msg_payload_d;
      link_up_q <= state_d == ST_DATA;
      link_failed_q <= state_d == ST_FAILED;

      // The window opens with the aligner's clear, so a word count left from an earlier
      // training never shows.
      window_q <= (window_q || align_start_q) && state_d != ST_FAILED && state_d != ST_RESET;
    end
  end

  assign ack_wait = 24'(ACK_WAIT) << timeout_scale;

  // acknowledgement of the frame in flight
  assign ack_match = sender_active_q && sb_valid && sb_rx_msg.kind == MSG_ACK
      && sb_rx_msg.payload[21:18] == sender_kind_q
      && sb_rx_msg.payload[17:0] == sender_payload_q[17:0];

  // sender with retry
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sender_active_q <= 1'b0;
      sender_pending_q <= 1'b0;
      sender_flight_q <= 1'b0;
      sender_attempt_q <= '0;
      sender_wait_q <= '0;
      sender_kind_q <= MSG_HELLO;
      sender_payload_q <= '0;
      msg_done_q <= 1'b0;
      msg_fail_q <= 1'b0;
      send_q <= 1'b0;
      send_msg_q <= '0;
      resend_q <= '0;
    end else begin
      msg_done_q <= 1'b0;
      msg_fail_q <= 1'b0;
      send_q <= 1'b0;
      if (retrain) begin
        sender_active_q <= 1'b0;
        sender_pending_q <= 1'b0;
        sender_flight_q <= 1'b0;
      end else if (msg_start_q) begin
        sender_active_q <= 1'b1;
        sender_pending_q <= 1'b1;
        sender_flight_q <= 1'b0;
        sender_attempt_q <= '0;
        sender_wait_q <= '0;
        sender_kind_q <= msg_kind_q;
        sender_payload_q <= msg_payload_q;
      end else if (ack_match) begin
        sender_active_q <= 1'b0;
        sender_pending_q <= 1'b0;
        sender_flight_q <= 1'b0;
        msg_done_q <= 1'b1;
      end else if (sender_active_q) begin
        if (sender_pending_q) begin
          if (!sb_busy) begin
            send_q <= 1'b1;
            send_msg_q <= {sender_kind_q, 5'd0, sender_payload_q, 1'b0};
            sender_pending_q <= 1'b0;
            sender_flight_q <= 1'b1;
            sender_wait_q <= '0;
          end

        // busy rises one cycle after the send pulse
        end else if (sender_flight_q) begin
          sender_wait_q <= sender_wait_q + 24'd1;
          if (sender_wait_q >= 24'd2 && !sb_busy) begin
            sender_flight_q <= 1'b0;
            sender_wait_q <= '0;
          end

        // acknowledgement window from the end of the frame
        end else if (sender_wait_q == ack_wait - 24'd1) begin
          if (sender_attempt_q == 2'(ATTEMPTS - 1)) begin
            sender_active_q <= 1'b0;
            msg_fail_q <= 1'b1;
          end else begin
            sender_attempt_q <= sender_attempt_q + 2'd1;
            sender_pending_q <= 1'b1;
            if (resend_q != '1) resend_q <= resend_q + 8'd1;
          end
        end else begin
          sender_wait_q <= sender_wait_q + 24'd1;
        end
      end
    end
  end

  logic unused_rx_msg;
  assign unused_rx_msg = ^{sb_rx_msg.lane, sb_rx_msg.parity};

  // a frame is handed over only while the line is free
`ifndef SYNTHESIS
  always @(posedge clk or negedge rst_n) begin
    if (rst_n) begin
      assert (!(send_q && sb_busy)) else $error("training_sequencer: send while the sideband is busy");
    end
  end
`endif

  assign lane_cmd = cmd_q;
  assign lane_issue = issue_q;
  assign repair_set = repair_q;
  assign align_start = align_start_q;
  assign data_window = window_q;
  assign sb_send = send_q;
  assign sb_msg = send_msg_q;
  assign state = state_q;
  assign link_up = link_up_q;
  assign link_failed = link_failed_q;
  assign timed_out = timed_out_q;
  assign timeout_state = timeout_state_q;
  assign fail_code = fail_q;
  assign fail_count = count_ones(failing);
  assign resend_count = resend_q;

endmodule
