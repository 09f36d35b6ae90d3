module rx_lane import golane_pkg::*; (
  input  logic                 ck1g5,
  input  logic                 rst_n,
  input  logic [7:0]           des_q,
  input  logic                 sign,
  input  logic                 sign_valid,
  output logic [UNITS-1:0]     code_u,
  output logic [4:0]           trim_even,
  output logic [4:0]           trim_odd,
  output logic                 cal,
  output logic                 det_en,
  input  logic                 clk_word,
  input  lane_cmd_e            cmd,
  input  logic                 cmd_toggle,
  input  logic [4:0]           logical_lane,
  output logic                 done_toggle,
  output lane_status_t         status,
  output logic [CODE_BITS-1:0] code_gray,
  output logic                 pinned,
  output logic [15:0]          word,
  output logic                 word_marker
);

  localparam logic [11:0] DESKEW_CYCLES = 12'd2048;  // 1024 words to lock
  localparam logic [11:0] UI_CYCLES     = 12'd3072;  // 1536 words: two walks past half a UI and a relock
  localparam logic [2:0]  COUNT_CYCLES  = 3'd5;      // last checked byte into the error count

  // The forced walk of the UI measurement ignores the detector's agreement for its first 8
  // codes, where the signs are still those of the lock point's dither. Half a UI is 13 codes
  // or more at every corner.
  localparam logic [CODE_BITS-1:0] FORCE_CODES = 7'd8;

  function automatic lane_status_t status_reset();
    lane_status_t value;
    value           = '0;
    value.trim_even = TRIM_MIDDLE;
    value.trim_odd  = TRIM_MIDDLE;
    return value;
  endfunction

  typedef enum logic [3:0] {
    LANE_IDLE,
    LANE_CAL,
    LANE_CENTER,
    LANE_DESKEW,
    LANE_TRACK,
    LANE_UI_FORCE,
    LANE_UI_RELOCK,
    LANE_UI_RETURN,
    LANE_MARGIN,
    LANE_HUNT,
    LANE_CHECK,
    LANE_DATA
  } lane_state_e;

  logic lane_rst_n, word_rst_n;

  reset_sync u_lane_reset (.clk(ck1g5), .rst_n(rst_n), .rst_sync_n(lane_rst_n));
  reset_sync u_word_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(word_rst_n));

  // word clock inputs
  lane_cmd_e  cmd_q;
  logic       cmd_toggle_q;
  logic [4:0] logical_lane_q;

  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n) begin
      cmd_q          <= CMD_IDLE;
      cmd_toggle_q   <= 1'b0;
      logical_lane_q <= UNMAPPED;
    end else begin
      cmd_q          <= cmd;
      cmd_toggle_q   <= cmd_toggle;
      logical_lane_q <= logical_lane;
    end
  end

  // lane clock inputs
  logic [7:0] des_q_q;
  logic       sign_q, sign_valid_q;

  always_ff @(posedge ck1g5 or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      des_q_q      <= '0;
      sign_q       <= 1'b0;
      sign_valid_q <= 1'b0;
    end else begin
      des_q_q      <= des_q;
      sign_q       <= sign;
      sign_valid_q <= sign_valid;
    end
  end

  // command into the lane clock
  // cmd_q and logical_lane_q have been still for at least two lane cycles when the
  // synchronised toggle moves, so they are taken as they are.
  logic      cmd_toggle_sync, cmd_seen_q, new_cmd;
  lane_cmd_e command;

  sync_bit u_cmd_sync (
    .clk   (ck1g5),
    .rst_n (lane_rst_n),
    .d     (cmd_toggle_q),
    .q     (cmd_toggle_sync)
  );

  always_ff @(posedge ck1g5 or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      cmd_seen_q <= 1'b0;
    end else begin
      cmd_seen_q <= cmd_toggle_sync;
    end
  end

  assign new_cmd = cmd_toggle_sync != cmd_seen_q;
  assign command = cmd_q;

  // detector word behind each sign
  // The sign that arrives with sign_valid judges the bytes that arrived three and two cycles
  // earlier. The detector accepts transitions into bits 0 to 13 of one parity only, which
  // the lane does not know, so a sign is counted only when both parities had a transition.
  logic [7:0]  byte_1_q, byte_2_q, byte_3_q;
  logic        bit_4_q;
  logic [13:0] judged, earlier, transitions;
  logic        active;

  always_ff @(posedge ck1g5 or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      byte_1_q <= '0;
      byte_2_q <= '0;
      byte_3_q <= '0;
      bit_4_q  <= 1'b0;
    end else begin
      byte_1_q <= des_q_q;
      byte_2_q <= byte_1_q;
      byte_3_q <= byte_2_q;
      bit_4_q  <= byte_3_q[7];
    end
  end

  assign judged      = {byte_2_q[5:0], byte_3_q};
  assign earlier     = {judged[12:0], bit_4_q};
  assign transitions = judged ^ earlier;
  assign active      = (|(transitions & 14'h1555)) && (|(transitions & 14'h2aaa));

  // lane state
  lane_state_e          state_q;
  logic [11:0]          timer_q;
  logic [CODE_BITS-1:0] target_q, ui_start_q;
  logic                 pace_q, data_mode_q, det_en_q, cal_q, pinned_q;
  logic [4:0]           lane_index_q;
  lane_status_t         status_lane_q;
  logic                 done_q, done_toggle_lane_q;
  logic [2:0]           count_wait_q;

  // blocks
  logic [CODE_BITS-1:0] code, loop_lock_code, pass_low, pass_high;
  logic                 loop_up, loop_down, loop_locked, loop_agree, loop_past_end;
  logic                 loop_run, loop_restart, force_step, force_down, walked, passed_half;
  logic                 relocked_near;
  logic [CODE_BITS-1:0] ui_measured;
  logic                 scan_up, scan_down, scan_done, scan_restart, scan_valid;
  logic                 cal_done, cal_running, fail_even, fail_odd;
  logic                 move_up, move_down, moving, at_target;
  logic                 hunt_start, marker_seen, check_last;
  logic                 cal_start, cal_stop, scan_start, scan_stop;
  logic [15:0]          check_errors;

  assign at_target = code == target_q;
  assign moving    = state_q == LANE_CENTER || state_q == LANE_UI_RETURN;
  assign move_up   = moving && pace_q && code < target_q;
  assign move_down = moving && pace_q && code > target_q;

  assign loop_run = state_q == LANE_DESKEW || state_q == LANE_TRACK
                 || state_q == LANE_UI_FORCE || state_q == LANE_UI_RELOCK
                 || state_q == LANE_HUNT || state_q == LANE_CHECK || state_q == LANE_DATA;
  assign force_step  = state_q == LANE_UI_FORCE;
  assign force_down  = ui_start_q >= CODE_MIDDLE;
  assign walked      = force_down ? code + FORCE_CODES <= ui_start_q
                                  : code >= ui_start_q + FORCE_CODES;
  assign passed_half = loop_agree && walked;
  assign ui_measured = (loop_lock_code > ui_start_q) ? loop_lock_code - ui_start_q
                                                     : ui_start_q - loop_lock_code;
  assign relocked_near = ui_measured < 2 * FORCE_CODES;

  assign hunt_start = new_cmd && command == CMD_ALIGN;
  assign cal_start  = new_cmd && command == CMD_CAL;
  assign cal_stop   = new_cmd && command != CMD_CAL;
  assign scan_start = new_cmd && command == CMD_MARGIN;
  assign scan_stop  = new_cmd && command != CMD_MARGIN;

  // restart the vote whenever the loop takes the code back
  always_comb begin
    loop_restart = 1'b0;
    if (new_cmd) begin
      loop_restart = 1'b1;
    end else begin
      case (state_q)
        LANE_CENTER:    loop_restart = at_target && !pace_q;
        LANE_UI_FORCE:  loop_restart = passed_half;
        LANE_UI_RELOCK: loop_restart = loop_locked && relocked_near;
        LANE_UI_RETURN: loop_restart = at_target && !pace_q;
        LANE_MARGIN:    loop_restart = scan_done;
        default:        loop_restart = 1'b0;
      endcase
    end
  end

  always_ff @(posedge ck1g5 or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      state_q            <= LANE_IDLE;
      timer_q            <= '0;
      target_q           <= CODE_MIDDLE;
      ui_start_q         <= CODE_MIDDLE;
      pace_q             <= 1'b0;
      data_mode_q        <= 1'b0;
      det_en_q           <= 1'b0;
      cal_q              <= 1'b0;
      pinned_q           <= 1'b0;
      lane_index_q       <= UNMAPPED;
      status_lane_q      <= status_reset();
      done_q             <= 1'b0;
      done_toggle_lane_q <= 1'b0;
      count_wait_q       <= '0;
    end else begin
      done_q  <= 1'b0;
      pace_q  <= !pace_q;
      cal_q   <= cal_running;
      if (timer_q != 12'hfff) begin
        timer_q <= timer_q + 12'd1;
      end

      // status is settled a cycle before the toggle moves
      if (done_q) begin
        done_toggle_lane_q <= !done_toggle_lane_q;
      end

      // pinned from the alignment on
      if (data_mode_q && loop_past_end) begin
        pinned_q <= 1'b1;
      end

      if (new_cmd) begin
        timer_q <= '0;
        case (command)
          CMD_CAL: begin
            state_q     <= LANE_CAL;
            det_en_q    <= 1'b0;
            data_mode_q <= 1'b0;
            pinned_q    <= 1'b0;
          end
          CMD_DESKEW: begin
            state_q     <= LANE_CENTER;
            target_q    <= CODE_MIDDLE;
            det_en_q    <= 1'b1;
            data_mode_q <= 1'b0;
            pinned_q    <= 1'b0;
          end
          CMD_UI: begin
            state_q    <= LANE_UI_FORCE;
            ui_start_q <= status_lane_q.locked ? status_lane_q.lock_code : code;
            det_en_q   <= 1'b1;
          end
          CMD_MARGIN: begin
            state_q  <= LANE_MARGIN;
            det_en_q <= 1'b1;
          end
          CMD_ALIGN: begin
            state_q      <= LANE_HUNT;
            det_en_q     <= 1'b1;
            data_mode_q  <= 1'b1;
            lane_index_q <= logical_lane_q;
          end
          default: begin
            state_q     <= LANE_IDLE;
            det_en_q    <= 1'b0;
            data_mode_q <= 1'b0;
            done_q      <= 1'b1;
          end
        endcase
      end else begin
        case (state_q)
          LANE_CAL: begin
            if (cal_done) begin
              status_lane_q.trim_even      <= trim_even;
              status_lane_q.trim_odd       <= trim_odd;
              status_lane_q.trim_fail_even <= fail_even;
              status_lane_q.trim_fail_odd  <= fail_odd;
              done_q                       <= 1'b1;
              state_q                      <= LANE_IDLE;
            end
          end

          // from the middle code, one code a word
          LANE_CENTER: begin
            if (at_target && !pace_q) begin
              timer_q <= '0;
              state_q <= LANE_DESKEW;
            end
          end

          LANE_DESKEW: begin
            if (loop_locked) begin
              status_lane_q.locked    <= 1'b1;
              status_lane_q.lock_code <= loop_lock_code;
              done_q                  <= 1'b1;
              state_q                 <= LANE_TRACK;
            end else if (timer_q == DESKEW_CYCLES) begin
              status_lane_q.locked <= 1'b0;
              done_q               <= 1'b1;
              state_q              <= LANE_TRACK;
            end
          end

          // past the half-UI point: release the loop; stuck at an end: no UI
          LANE_UI_FORCE: begin
            if (passed_half) begin
              state_q <= LANE_UI_RELOCK;
            end else if (loop_past_end || timer_q == UI_CYCLES) begin
              status_lane_q.ui_codes <= '0;
              target_q               <= ui_start_q;
              state_q                <= LANE_UI_RETURN;
            end
          end

          // back on the starting lock point after a false agreement: walk again
          LANE_UI_RELOCK: begin
            if (loop_locked && relocked_near) begin
              state_q <= LANE_UI_FORCE;
            end else if (loop_locked) begin
              status_lane_q.ui_codes <= ui_measured;
              target_q               <= ui_start_q;
              state_q                <= LANE_UI_RETURN;
            end else if (timer_q == UI_CYCLES) begin
              status_lane_q.ui_codes <= '0;
              target_q               <= ui_start_q;
              state_q                <= LANE_UI_RETURN;
            end
          end

          LANE_UI_RETURN: begin
            if (at_target && !pace_q) begin
              done_q  <= 1'b1;
              state_q <= LANE_TRACK;
            end
          end

          LANE_MARGIN: begin
            if (scan_done) begin
              status_lane_q.pass_low  <= pass_low;
              status_lane_q.pass_high <= pass_high;
              done_q                  <= 1'b1;
              state_q                 <= LANE_TRACK;
            end
          end

          LANE_HUNT: begin
            status_lane_q.aligned <= 1'b0;
            if (marker_seen) begin
              count_wait_q <= '0;
              state_q      <= LANE_CHECK;
            end
          end

          LANE_CHECK: begin
            if (check_last) begin
              count_wait_q <= 3'd1;
            end else if (count_wait_q != '0) begin
              count_wait_q <= count_wait_q + 3'd1;
            end
            if (count_wait_q == COUNT_CYCLES) begin
              status_lane_q.aligned      <= 1'b1;
              status_lane_q.check_errors <= check_errors;
              done_q                     <= 1'b1;
              state_q                    <= LANE_DATA;
            end
          end

          default: begin
          end
        endcase
      end
    end
  end

  // calibration
  offset_calibration u_calibration (
    .clk       (ck1g5),
    .rst_n     (lane_rst_n),
    .start     (cal_start),
    .stop      (cal_stop),
    .data      (des_q_q),
    .cal       (cal_running),
    .done      (cal_done),
    .trim_even (trim_even),
    .trim_odd  (trim_odd),
    .fail_even (fail_even),
    .fail_odd  (fail_odd)
  );

  // deskew and tracking
  deskew_loop u_loop (
    .clk        (ck1g5),
    .rst_n      (lane_rst_n),
    .run        (loop_run),
    .restart    (loop_restart),
    .data_rate  (data_mode_q),
    .force_step (force_step),
    .force_down (force_down),
    .sign_valid (sign_valid_q),
    .sign       (sign_q),
    .active     (active),
    .code       (code),
    .step_up    (loop_up),
    .step_down  (loop_down),
    .locked     (loop_locked),
    .lock_code  (loop_lock_code),
    .agree      (loop_agree),
    .past_end   (loop_past_end)
  );

  // margin scan
  margin_scan u_scan (
    .clk           (ck1g5),
    .rst_n         (lane_rst_n),
    .start         (scan_start),
    .stop          (scan_stop),
    .code          (code),
    .check_errors  (check_errors),
    .check_restart (scan_restart),
    .check_valid   (scan_valid),
    .step_up       (scan_up),
    .step_down     (scan_down),
    .done          (scan_done),
    .pass_low      (pass_low),
    .pass_high     (pass_high)
  );

  // code register
  code_register u_code (
    .clk       (ck1g5),
    .rst_n     (lane_rst_n),
    .step_up   (loop_up || scan_up || move_up),
    .step_down (loop_down || scan_down || move_down),
    .code      (code),
    .code_u    (code_u)
  );

  // gearbox and marker
  logic [15:0] raw_word;
  logic        raw_valid, raw_marker;

  rx_gearbox u_gearbox (
    .clk         (ck1g5),
    .rst_n       (lane_rst_n),
    .data        (des_q_q),
    .hunt_start  (hunt_start),
    .word        (raw_word),
    .word_valid  (raw_valid),
    .word_marker (raw_marker)
  );

  // words counted from the marker's last word
  logic        seen_q, descrambler_step;
  logic [22:0] seed;
  logic [11:0] index_q, index;
  logic [15:0] descrambled, out_word;
  logic        feed_low_q, feed_high_q, feed_first_q;
  logic [15:0] check_word_q;

  assign marker_seen = raw_valid && raw_marker;

  always_comb begin
    index = index_q;
    if (raw_marker) begin
      index = '0;
    end else if (index_q != DATA_START) begin
      index = index_q + 12'd1;
    end
  end

  assign seed             = scrambler_seed(lane_index_q);
  assign descrambler_step = raw_valid && seen_q && !raw_marker;

  scrambler u_descrambler (
    .clk       (ck1g5),
    .rst_n     (lane_rst_n),
    .seed_load (marker_seen),
    .seed      (seed),
    .step      (descrambler_step),
    .data_in   (raw_word),
    .data_out  (descrambled)
  );

  assign out_word   = (seen_q && !raw_marker && index == DATA_START) ? descrambled : raw_word;
  assign check_last = feed_high_q && index_q == 12'(CHECK_WORDS);

  always_ff @(posedge ck1g5 or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      seen_q       <= 1'b0;
      index_q      <= '0;
      feed_low_q   <= 1'b0;
      feed_high_q  <= 1'b0;
      feed_first_q <= 1'b0;
      check_word_q <= '0;
    end else begin
      if (hunt_start) begin
        seen_q <= 1'b0;
      end else if (marker_seen) begin
        seen_q <= 1'b1;
      end

      // words 1 to CHECK_WORDS go through the checker a byte a cycle
      feed_low_q  <= 1'b0;
      feed_high_q <= feed_low_q;
      if (raw_valid) begin
        index_q      <= index;
        check_word_q <= raw_word;
        if (state_q == LANE_CHECK && seen_q && !raw_marker && index <= 12'(CHECK_WORDS)) begin
          feed_low_q   <= 1'b1;
          feed_first_q <= index == 12'd1;
        end
      end
    end
  end

  // checker on the raw bytes for the margin scan, on the aligned words after the marker
  logic       check_restart, check_valid;
  logic [7:0] check_byte;

  assign check_restart = (state_q == LANE_MARGIN) ? scan_restart : (feed_low_q && feed_first_q);
  assign check_valid   = (state_q == LANE_MARGIN) ? scan_valid : (feed_low_q || feed_high_q);
  assign check_byte    = (state_q == LANE_MARGIN) ? des_q_q
                       : (feed_low_q ? check_word_q[7:0] : check_word_q[15:8]);

  prbs7_check u_check (
    .clk     (ck1g5),
    .rst_n   (lane_rst_n),
    .restart (check_restart),
    .valid   (check_valid),
    .data    (check_byte),
    .errors  (check_errors)
  );

  // buffer into the word clock
  logic        fifo_write_q;
  logic [16:0] fifo_entry_q, fifo_out;
  logic        fifo_started, fifo_overflow, fifo_underflow;

  always_ff @(posedge ck1g5 or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      fifo_write_q <= 1'b0;
      fifo_entry_q <= '0;
    end else begin
      fifo_write_q <= raw_valid;
      if (raw_valid) begin
        fifo_entry_q <= {raw_marker, out_word};
      end
    end
  end

  word_fifo #(.WIDTH(17), .START_BEHIND(0)) u_fifo (
    .wr_clk     (ck1g5),
    .wr_rst_n   (lane_rst_n),
    .wr_en      (fifo_write_q),
    .wr_data    (fifo_entry_q),
    .overflow   (fifo_overflow),
    .rd_clk     (clk_word),
    .rd_rst_n   (word_rst_n),
    .rd_en      (1'b1),
    .rd_data    (fifo_out),
    .rd_started (fifo_started),
    .underflow  (fifo_underflow)
  );

  // lane clock outputs
  logic [CODE_BITS-1:0] code_gray_lane_q;

  always_ff @(posedge ck1g5 or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      code_gray_lane_q <= gray(CODE_MIDDLE);
    end else begin
      code_gray_lane_q <= gray(code);
    end
  end

  assign cal    = cal_q;
  assign det_en = det_en_q;

  // word clock outputs
  // status is loaded on the cycle after the synchronised toggle moves and done_toggle follows
  // a cycle later, so the control side never sees the toggle before the status.
  logic                 done_sync, done_seen_q, done_toggle_q, pinned_sync;
  lane_status_t         status_q;
  logic [CODE_BITS-1:0] code_gray_sync;
  logic [15:0]          word_q;
  logic                 word_marker_q;

  sync_bit u_done_sync (
    .clk   (clk_word),
    .rst_n (word_rst_n),
    .d     (done_toggle_lane_q),
    .q     (done_sync)
  );

  sync_bit u_pinned_sync (
    .clk   (clk_word),
    .rst_n (word_rst_n),
    .d     (pinned_q),
    .q     (pinned_sync)
  );

  // The code moves one step at a time and its gray form one bit, so every bit can be
  // synchronised on its own and the result is always the old or the new code.
  for (genvar g = 0; g < CODE_BITS; g++) begin : gen_gray_sync
    sync_bit u_gray_sync (
      .clk   (clk_word),
      .rst_n (word_rst_n),
      .d     (code_gray_lane_q[g]),
      .q     (code_gray_sync[g])
    );
  end

  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n) begin
      done_seen_q   <= 1'b0;
      done_toggle_q <= 1'b0;
      status_q      <= status_reset();
      word_q        <= '0;
      word_marker_q <= 1'b0;
    end else begin
      done_seen_q   <= done_sync;
      done_toggle_q <= done_seen_q;
      if (done_sync != done_seen_q) begin
        status_q <= status_lane_q;
      end
      word_q        <= fifo_out[15:0];
      word_marker_q <= fifo_out[16] && fifo_started;
    end
  end

`ifndef SYNTHESIS
  always @(posedge clk_word or negedge word_rst_n) begin
    if (word_rst_n) begin
      assert (!fifo_underflow) else $error("rx_lane: word buffer ran empty");
    end
  end

  always @(posedge ck1g5 or negedge lane_rst_n) begin
    if (lane_rst_n) begin
      assert (!fifo_overflow) else $error("rx_lane: word buffer overrun");
    end
  end
`endif

  assign done_toggle = done_toggle_q;
  assign status      = status_q;
  assign code_gray   = code_gray_sync;
  assign pinned      = pinned_sync;
  assign word        = word_q;
  assign word_marker = word_marker_q;

endmodule
