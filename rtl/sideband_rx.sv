module sideband_rx
  import golane_pkg::*;
(
  input  logic    clk,
  input  logic    rst_n,
  input  logic    sb_clk,
  input  logic    sb_data,
  output logic    valid,
  output logic    parity_error,
  output sb_msg_t msg
);

  logic        sb_rst_n, rst_sync_n;
  logic [30:0] shift_q;
  logic [31:0] frame_q;
  logic [5:0]  count_q;
  logic        frame_toggle_q;
  logic        frame_toggle_sync, frame_toggle_seen_q;
  logic        valid_q, parity_error_q;
  sb_msg_t     msg_q;

  reset_sync u_sb_reset (.clk(sb_clk), .rst_n(rst_n), .rst_sync_n(sb_rst_n));
  reset_sync u_reset    (.clk(clk),    .rst_n(rst_n), .rst_sync_n(rst_sync_n));

  // shift in on the received clock
  // count_q is zero while the line idles and a one starts a frame of 32 bits.
  always_ff @(posedge sb_clk or negedge sb_rst_n) begin
    if (!sb_rst_n) begin
      shift_q        <= '0;
      frame_q        <= '0;
      count_q        <= '0;
      frame_toggle_q <= 1'b0;
    end else begin
      if (count_q != '0 || sb_data) begin
        shift_q <= {shift_q[29:0], sb_data};
        count_q <= count_q + 6'd1;
      end
      if (count_q == 6'd31) begin
        frame_q        <= {shift_q[30:0], sb_data};
        frame_toggle_q <= !frame_toggle_q;
        count_q        <= '0;
      end
    end
  end

  // frame into clk
  // frame_q is held for at least 32 sb_clk periods after the toggle, far longer than the
  // synchroniser takes, so it is read directly once the toggle arrives.
  sync_bit u_toggle_sync (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .d     (frame_toggle_q),
    .q     (frame_toggle_sync)
  );

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      frame_toggle_seen_q <= 1'b0;
      valid_q             <= 1'b0;
      parity_error_q      <= 1'b0;
      msg_q               <= '0;
    end else begin
      frame_toggle_seen_q <= frame_toggle_sync;
      valid_q             <= 1'b0;
      parity_error_q      <= 1'b0;
      if (frame_toggle_sync != frame_toggle_seen_q) begin
        if (^frame_q) begin
          parity_error_q <= 1'b1;
        end else begin
          valid_q <= 1'b1;
          msg_q   <= frame_q;
        end
      end
    end
  end

  assign valid        = valid_q;
  assign parity_error = parity_error_q;
  assign msg          = msg_q;

endmodule
