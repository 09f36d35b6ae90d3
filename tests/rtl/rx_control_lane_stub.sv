`timescale 1ps/1ps

module rx_control_lane_stub import golane_pkg::*; (
  input  logic         clk_word,
  input  logic         rst_n,
  input  lane_cmd_e    cmd,
  input  logic         cmd_toggle,
  input  logic [4:0]   logical_lane,
  output logic         done_toggle,
  output lane_status_t status,
  output logic [6:0]   code_gray,
  output logic         pinned,
  output logic [15:0]  word,
  output logic         word_marker,

  input  logic         marker_go,
  input  int           latency,
  input  logic         trim_fail_odd,
  input  logic         will_lock,
  input  logic [6:0]   lock_code,
  input  logic [6:0]   ui_codes,
  input  logic [6:0]   pass_low,
  input  logic [6:0]   pass_high,
  input  logic         marker_missing,
  input  int           marker_delay,
  input  logic [15:0]  check_errors,
  input  logic         pin_in_data
);

  lane_cmd_e cmd_q, cmd_before, active;
  logic      toggle_q, toggle_seen;
  logic [4:0] logical_q;
  int        countdown;
  int        marker_countdown;
  int        index;
  int        cycle;
  logic      hunting;
  logic      marked;
  logic      go_q;

  initial begin
    done_toggle = 1'b0;
    status = '0;
    status.trim_even = TRIM_MIDDLE;
    status.trim_odd = TRIM_MIDDLE;
    code_gray = gray(CODE_MIDDLE);
    pinned = 1'b0;
    word = '0;
    word_marker = 1'b0;
    active = CMD_IDLE;
    countdown = -1;
    marker_countdown = -1;
    hunting = 1'b0;
    marked = 1'b0;
    index = 0;
    cycle = 0;
    toggle_seen = 1'b0;
    go_q = 1'b0;
  end

  // boundary registers, as on the real lane
  always @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      cmd_q <= CMD_IDLE;
      cmd_before <= CMD_IDLE;
      toggle_q <= 1'b0;
      logical_q <= UNMAPPED;
    end else begin
      cmd_before <= cmd_q;
      cmd_q <= cmd;
      toggle_q <= cmd_toggle;
      logical_q <= logical_lane;
    end
  end

  always @(posedge clk_word) begin
    cycle <= cycle + 1;
    word_marker <= 1'b0;

    // command start, then its results after latency words
    if (rst_n && toggle_q != toggle_seen) begin
      if (cmd_q != cmd_before) $display("error: command changed with its toggle");
      toggle_seen <= toggle_q;
      active <= cmd_q;
      countdown <= latency;
      hunting <= cmd_q == CMD_ALIGN;
      marked <= 1'b0;
      marker_countdown <= -1;
      if (cmd_q == CMD_ALIGN) pinned <= 1'b0;
    end else if (countdown > 0) begin
      countdown <= countdown - 1;
    end else if (countdown == 0) begin
      countdown <= -1;
      case (active)
        CMD_CAL: begin
          status.trim_even <= 5'd14;
          status.trim_odd <= trim_fail_odd ? 5'd31 : 5'd18;
          status.trim_fail_odd <= trim_fail_odd;
          done_toggle <= !done_toggle;
        end
        CMD_DESKEW: begin
          if (will_lock) begin
            status.locked <= 1'b1;
            status.lock_code <= lock_code;
            code_gray <= gray(lock_code);
            done_toggle <= !done_toggle;
          end
        end
        CMD_UI: begin
          status.ui_codes <= ui_codes;
          done_toggle <= !done_toggle;
        end
        CMD_MARGIN: begin
          status.pass_low <= pass_low;
          status.pass_high <= pass_high;
          done_toggle <= !done_toggle;
        end
        default: ;
      endcase
    end

    // marker, then a word count tagged with the logical lane
    go_q <= marker_go;
    if (hunting && !marked && marker_go && !go_q && !marker_missing) marker_countdown <= marker_delay;
    if (marker_countdown > 0) begin
      marker_countdown <= marker_countdown - 1;
    end else if (marker_countdown == 0) begin
      marker_countdown <= -1;
      marked <= 1'b1;
      word_marker <= 1'b1;
      index <= 0;
    end

    if (marked) index <= index + 1;
    if (marker_countdown == 0) word <= {logical_q[3:0], 12'd0};
    else if (marked) word <= {logical_q[3:0], 12'(index + 1)};
    else word <= 16'(cycle * 40503);

    // PRBS check done after CHECK_WORDS words
    if (marked && hunting && index == CHECK_WORDS + 4) begin
      hunting <= 1'b0;
      status.aligned <= 1'b1;
      status.check_errors <= check_errors;
      done_toggle <= !done_toggle;
    end
    if (marked && pin_in_data && index == CHECK_WORDS + 208) pinned <= 1'b1;
  end

endmodule
