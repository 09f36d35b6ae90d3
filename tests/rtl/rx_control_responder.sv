`timescale 1ps/1ps

module rx_control_responder import golane_pkg::*; #(
  parameter int CLOCK_PS = 1330
) (
  input  logic sb_rx_clk,
  input  logic sb_rx_data,
  output logic sb_tx_clk,
  output logic sb_tx_data,
  input  int   ack_mode,
  output logic marker_go
);

  logic        clk;
  logic [31:0] shift;
  int          count;
  logic [31:0] last_frame;
  logic        have_last;

  // received frames, in order
  logic [31:0] frames [0:255];
  int          frame_count;
  int          parity_errors;
  int          markers_started;
  logic [31:0] acked_frames [0:255];
  int          acked_count;

  // acknowledgements waiting to go out
  logic [31:0] queue [0:15];
  int          queue_head;
  int          queue_tail;

  initial begin
    clk = 1'b0;
    sb_tx_clk = 1'b0;
    sb_tx_data = 1'b0;
    marker_go = 1'b0;
    count = 0;
    have_last = 1'b0;
    frame_count = 0;
    parity_errors = 0;
    markers_started = 0;
    acked_count = 0;
    queue_head = 0;
    queue_tail = 0;
    forever #(CLOCK_PS / 2) clk = !clk;
  end

  always @(posedge clk) sb_tx_clk <= !sb_tx_clk;

  function automatic logic [31:0] ack_frame(input logic [31:0] frame);
    logic [31:0] reply;
    reply = {MSG_ACK, 5'd0, frame[31:28], frame[18:1], 1'b0};
    reply[0] = ^reply[31:1];
    return reply;
  endfunction

  task automatic take_frame(input logic [31:0] frame);
    logic repeated;
    if (^frame) begin
      parity_errors = parity_errors + 1;
    end else begin
      repeated = have_last && frame == last_frame;
      frames[frame_count[7:0]] = frame;
      frame_count = frame_count + 1;
      last_frame = frame;
      have_last = 1'b1;
      // a repeated MARKER is the same request
      if (frame[31:28] == MSG_MARKER && !repeated) begin
        markers_started = markers_started + 1;
        fork
          begin
            repeat (20) @(posedge clk);
            marker_go = 1'b1;
            repeat (4) @(posedge clk);
            marker_go = 1'b0;
          end
        join_none
      end
      // Mode 0 acks every frame, mode 1 drops the first ack of each new frame, mode 2 never acks.
      if (ack_mode == 0 || (ack_mode == 1 && repeated)) begin
        queue[queue_tail[3:0]] = ack_frame(frame);
        queue_tail = queue_tail + 1;
      end
    end
  endtask

  // receive on the rising edge of the incoming clock
  always @(posedge sb_rx_clk) begin
    if (count == 0) begin
      if (sb_rx_data) begin
        shift = 32'd1;
        count = 1;
      end
    end else begin
      shift = {shift[30:0], sb_rx_data};
      count = count + 1;
      if (count == 32) begin
        count = 0;
        take_frame(shift);
      end
    end
  end

  // send, launched on the falling edge of the outgoing clock
  initial begin
    logic [31:0] reply;
    forever begin
      @(posedge clk);
      if (queue_head != queue_tail) begin
        reply = queue[queue_head[3:0]];
        queue_head = queue_head + 1;
        repeat (3) @(posedge clk);
        for (int b = 31; b >= 0; b--) begin
          @(negedge sb_tx_clk);
          sb_tx_data = reply[b];
        end
        @(negedge sb_tx_clk);
        sb_tx_data = 1'b0;
        @(negedge sb_tx_clk);
        acked_frames[acked_count[7:0]] = reply;
        acked_count = acked_count + 1;
      end
    end
  end

endmodule
