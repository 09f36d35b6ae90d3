module tx_gearbox (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic        take,
  output logic [7:0]  byte_out
);

  logic        high_q;
  logic [15:0] word_q;
  logic [7:0]  byte_q;

  // word is taken on the edge that sends the high byte of the previous one
  assign take = high_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      high_q <= 1'b0;
      word_q <= '0;
      byte_q <= '0;
    end else begin
      high_q <= !high_q;
      if (high_q) begin
        byte_q <= word_q[15:8];
        word_q <= word;
      end else begin
        byte_q <= word_q[7:0];
      end
    end
  end

  assign byte_out = byte_q;

endmodule
