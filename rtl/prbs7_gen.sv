module prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        step,
  output logic [15:0] word
);

  // history_q[j] is bit n-7+j, so history_q[6] is the latest bit sent
  logic [6:0] history_q;

  // b[n] = b[n-7] ^ b[n-6], six bits at a time
  function automatic logic [15:0] next_bits(input logic [6:0] history);
    logic [22:0] bits;
    bits[6:0]   = history;
    bits[12:7]  = bits[5:0] ^ bits[6:1];
    bits[18:13] = bits[11:6] ^ bits[12:7];
    bits[22:19] = bits[15:12] ^ bits[16:13];
    return bits[22:7];
  endfunction

  assign word = next_bits(history_q);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q <= 7'h7f;
    end else if (step) begin
      history_q <= word[15:9];
    end
  end

endmodule
