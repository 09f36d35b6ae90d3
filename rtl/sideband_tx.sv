module sideband_tx
  import golane_pkg::*;
(
  input  logic    clk,
  input  logic    rst_n,
  input  logic    send,
  input  sb_msg_t msg,
  output logic    busy,
  output logic    sb_clk,
  output logic    sb_data
);

  // frame bits plus two idle bits, so the receiver always sees the line low before a start bit
  localparam logic [5:0] FRAME_SLOTS = 6'd34;

  logic        rst_sync_n;
  logic        sb_clk_q, sb_data_q;
  logic [31:0] shift_q;
  logic [5:0]  slots_q;
  logic        falling;
  logic        unused_parity;

  reset_sync u_reset (.clk(clk), .rst_n(rst_n), .rst_sync_n(rst_sync_n));

  // sb_data changes on the clk edge that takes sb_clk low
  assign falling = sb_clk_q;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      sb_clk_q  <= 1'b0;
      sb_data_q <= 1'b0;
      shift_q   <= '0;
      slots_q   <= '0;
    end else begin
      sb_clk_q <= !sb_clk_q;

      // load, then one bit on each falling edge
      if (send && slots_q == '0) begin
        shift_q <= {msg[31:1], ^msg[31:1]};
        slots_q <= FRAME_SLOTS;
      end else if (falling && slots_q != '0) begin
        sb_data_q <= shift_q[31];
        shift_q   <= {shift_q[30:0], 1'b0};
        slots_q   <= slots_q - 6'd1;
      end
    end
  end

  assign unused_parity = msg.parity;

  assign busy    = slots_q != '0;
  assign sb_clk  = sb_clk_q;
  assign sb_data = sb_data_q;

endmodule
