module tx_die (
  input  logic              clk_core, rst_n,
  input  logic [15:0][15:0] core_word,
  output logic              link_up,
  input  logic [17:0]       ser_ck1g5,
  output logic [17:0][7:0]  ser_d,
  output logic              sb_out_clk, sb_out_data,
  input  logic              sb_in_clk, sb_in_data);

  // ser_d of lane 17 bit 7 and sb_out_data never reset
  logic never_reset_q, data_q;
  always_ff @(posedge clk_core) never_reset_q <= never_reset_q;
  always_ff @(posedge clk_core) data_q <= data_q;

  assign link_up = 1'b0;
  assign ser_d = {never_reset_q, 143'd0};
  assign sb_out_clk = 1'b0;
  assign sb_out_data = data_q;
endmodule

module rx_die (
  input  logic              clk_word, rst_n,
  input  logic [17:0]       ck1g5,
  input  logic [17:0][7:0]  des_q,
  input  logic [17:0]       sign, sign_valid,
  output logic [17:0][93:0] code_u,
  output logic [17:0][4:0]  trim_even, trim_odd,
  output logic [17:0]       cal, det_en,
  output logic [15:0][15:0] word,
  output logic              word_valid,
  output logic              link_up, link_failed,
  input  logic [7:0]        reg_addr,
  input  logic              reg_write,
  input  logic [31:0]       reg_wdata,
  output logic [31:0]       reg_rdata,
  output logic              sb_out_clk, sb_out_data,
  input  logic              sb_in_clk, sb_in_data);

  // reg_rdata bit 0 known only during reset, unknown once released
  assign code_u = '0;
  assign trim_even = '0;
  assign trim_odd = '0;
  assign cal = '0;
  assign det_en = '0;
  assign word = '0;
  assign word_valid = 1'b0;
  assign link_up = 1'b0;
  assign link_failed = 1'b0;
  assign reg_rdata = {31'd0, rst_n ? 1'bx : 1'b0};
  assign sb_out_clk = 1'b0;
  assign sb_out_data = 1'b0;
endmodule
