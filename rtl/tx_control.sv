module tx_control
  import golane_pkg::*;
#(
  parameter int unsigned FOLLOW_TIMEOUT = 32'd100_663_296
) (
  input  logic              clk_core,
  input  logic              rst_n,
  input  logic [15:0][15:0] core_word,
  output logic              link_up,
  output logic              wr_en,
  output logic [17:0][17:0] entry,
  output logic [17:0][4:0]  logical_lane,
  output logic              sb_out_clk,
  output logic              sb_out_data,
  input  logic              sb_in_clk,
  input  logic              sb_in_data
);

  typedef enum logic [2:0] {
    STREAM_PRBS,
    STREAM_ONES,
    STREAM_LAST,
    STREAM_CHECK,
    STREAM_DATA
  } stream_e;

  logic              rst_sync_n;
  logic              frame_valid, unused_parity_error;
  sb_msg_t           frame;
  logic              request, hello, state_valid, map_valid, marker_valid;
  sb_msg_t           ack_q;
  logic              ack_pending_q, ack_send, ack_busy;
  train_state_e      follower_state;
  logic              following, unused_timed_out, link_up_d, link_up_q;
  logic [4:0]        fail_a_q, fail_b_q;
  logic              fail_a_valid_q, fail_b_valid_q;
  logic [17:0][4:0]  map_logical;
  logic [15:0][4:0]  unused_map_physical;
  logic [17:0][4:0]  logical_lane_q;
  logic              marker_done_q;
  logic [11:0]       data_start_q, count_q;
  stream_e           stream_q;
  logic [15:0][15:0] core_q;
  logic [17:0][17:0] entry_q;
  logic              wr_en_q;
  logic              unused_bits;

  reset_sync u_reset (.clk(clk_core), .rst_n, .rst_sync_n);

  // frames from the receiver die
  sideband_rx u_sideband_rx (
    .clk          (clk_core),
    .rst_n        (rst_sync_n),
    .sb_clk       (sb_in_clk),
    .sb_data      (sb_in_data),
    .valid        (frame_valid),
    .parity_error (unused_parity_error),
    .msg          (frame)
  );

  assign request      = frame_valid && (frame.kind == MSG_HELLO || frame.kind == MSG_STATE
                                        || frame.kind == MSG_MAP || frame.kind == MSG_MARKER);
  assign hello        = request && frame.kind == MSG_HELLO;
  assign state_valid  = request && frame.kind == MSG_STATE;
  assign map_valid    = request && frame.kind == MSG_MAP && following;
  assign marker_valid = request && frame.kind == MSG_MARKER && following && !marker_done_q;

  // acknowledge every request
  // Requests come at most once a frame time, so one pending acknowledgement is enough.
  assign ack_send = ack_pending_q && !ack_busy;

  always_ff @(posedge clk_core or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ack_q         <= '0;
      ack_pending_q <= 1'b0;
    end else begin
      if (request) begin
        ack_q.kind    <= MSG_ACK;
        ack_q.lane    <= '0;
        ack_q.payload <= {frame.kind, frame.payload[17:0]};
        ack_q.parity  <= 1'b0;
        ack_pending_q <= 1'b1;
      end else if (ack_send) begin
        ack_pending_q <= 1'b0;
      end
    end
  end

  sideband_tx u_sideband_tx (
    .clk     (clk_core),
    .rst_n   (rst_sync_n),
    .send    (ack_send),
    .msg     (ack_q),
    .busy    (ack_busy),
    .sb_clk  (sb_out_clk),
    .sb_data (sb_out_data)
  );

  // training state of the receiver die
  tx_follower #(.TIMEOUT(FOLLOW_TIMEOUT)) u_follower (
    .clk         (clk_core),
    .rst_n       (rst_sync_n),
    .frame       (request),
    .hello       (hello),
    .state_valid (state_valid),
    .state_in    (train_state_e'(frame.payload[3:0])),
    .state       (follower_state),
    .following   (following),
    .timed_out   (unused_timed_out),
    .link_up     (link_up_d)
  );

  // lane map, cleared by a new training
  always_ff @(posedge clk_core or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      fail_a_q       <= '0;
      fail_a_valid_q <= 1'b0;
      fail_b_q       <= '0;
      fail_b_valid_q <= 1'b0;
    end else if (hello) begin
      fail_a_valid_q <= 1'b0;
      fail_b_valid_q <= 1'b0;
    end else if (map_valid) begin
      fail_a_q       <= frame.payload[4:0];
      fail_a_valid_q <= frame.payload[5];
      fail_b_q       <= frame.payload[10:6];
      fail_b_valid_q <= frame.payload[11];
    end
  end

  lane_map u_lane_map (
    .fail_a        (fail_a_q),
    .fail_a_valid  (fail_a_valid_q),
    .fail_b        (fail_b_q),
    .fail_b_valid  (fail_b_valid_q),
    .logical_lane  (map_logical),
    .physical_lane (unused_map_physical)
  );

  // marker, check words, data
  // Word n after the marker's last word is sent while count_q is n, and data starts at word
  // data_start_q. A repeated MARKER frame finds marker_done_q set and starts nothing; a MAP
  // frame, which comes before every marker, returns the stream to PRBS.
  always_ff @(posedge clk_core or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      stream_q      <= STREAM_PRBS;
      count_q       <= '0;
      data_start_q  <= DATA_START;
      marker_done_q <= 1'b0;
    end else if (hello || map_valid) begin
      stream_q      <= STREAM_PRBS;
      count_q       <= '0;
      marker_done_q <= 1'b0;
    end else begin
      if (marker_valid) begin
        marker_done_q <= 1'b1;
        data_start_q  <= frame.payload[11:0];
      end

      case (stream_q)
        STREAM_PRBS: begin
          if (marker_valid) begin
            stream_q <= STREAM_ONES;
            count_q  <= '0;
          end
        end
        STREAM_ONES: begin
          count_q <= count_q + 12'd1;
          if (count_q == 12'(MARKER_ONES_WORDS - 1)) begin
            stream_q <= STREAM_LAST;
          end
        end
        STREAM_LAST: begin
          count_q <= 12'd1;
          if (data_start_q <= 12'd1) begin
            stream_q <= STREAM_DATA;
          end else begin
            stream_q <= STREAM_CHECK;
          end
        end
        STREAM_CHECK: begin
          count_q <= count_q + 12'd1;
          if (count_q == data_start_q - 12'd1) begin
            stream_q <= STREAM_DATA;
          end
        end
        default: begin
        end
      endcase
    end
  end

  function automatic logic [15:0] core_of(input logic [15:0][15:0] words, input logic [4:0] index);
    return index[4] ? 16'h0000 : words[index[3:0]];
  endfunction

  // word entries, every lane in the same cycle
  always_ff @(posedge clk_core or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      core_q         <= '0;
      entry_q        <= '0;
      logical_lane_q <= {18{UNMAPPED}};
      wr_en_q        <= 1'b0;
      link_up_q      <= 1'b0;
    end else begin
      core_q         <= core_word;
      logical_lane_q <= map_logical;
      wr_en_q        <= 1'b1;
      link_up_q      <= link_up_d;
      for (int p = 0; p < 18; p++) begin
        case (stream_q)
          STREAM_ONES: entry_q[p] <= {SRC_MARK_ONES, MARKER_ONES};
          STREAM_LAST: entry_q[p] <= {SRC_MARK_LAST, MARKER_LAST};
          STREAM_DATA: begin
            if (logical_lane_q[p] == UNMAPPED) begin
              entry_q[p] <= {SRC_PRBS, 16'h0000};
            end else begin
              entry_q[p] <= {SRC_DATA, core_of(core_q, logical_lane_q[p])};
            end
          end
          default: entry_q[p] <= {SRC_PRBS, 16'h0000};
        endcase
      end
    end
  end

  assign unused_bits = ^{frame.lane, frame.parity, follower_state};

  assign link_up      = link_up_q;
  assign wr_en        = wr_en_q;
  assign entry        = entry_q;
  assign logical_lane = logical_lane_q;

endmodule
