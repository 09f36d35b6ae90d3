`timescale 1ps/1fs

module link_model
  import model_params::*;
  import case_params::*;
(
  output logic              clk_core,
  output logic [17:0]       tx_ck1g5,
  input  logic [17:0][7:0]  ser_d,
  output logic              clk_word,
  output logic [17:0]       rx_ck1g5,
  output logic [17:0][7:0]  des_q,
  output logic [17:0]       sign,
  output logic [17:0]       sign_valid,
  input  logic [17:0][93:0] code_u,
  input  logic [17:0][4:0]  trim_even,
  input  logic [17:0][4:0]  trim_odd,
  input  logic [17:0]       cal,
  input  logic [17:0]       det_en
);

  logic [LANES-1:0][STREAM_BITS-1:0] line_bits;
  logic [LANES-1:0][31:0]            line_newest;

  // both files are read at time 0, before any clock of the model moves
  initial begin
    string folder;
    string path;
    if (!$value$plusargs("params=%s", folder)) $fatal(1, "model: +params=DIR missing");
    if (!$value$plusargs("case=%s", path)) $fatal(1, "model: +case=FILE missing");
    read_parameter_folder(folder);
    read_case_file(path);
  end

  tx_serializer_model serializers (
    .ser_d      (ser_d),
    .clk_core   (clk_core),
    .tx_ck1g5   (tx_ck1g5),
    .line_bits  (line_bits),
    .line_newest(line_newest)
  );

  word_clock_model word_clock (
    .clk_word(clk_word)
  );

  rx_lanes_model receivers (
    .line_bits  (line_bits),
    .line_newest(line_newest),
    .code_u     (code_u),
    .trim_even  (trim_even),
    .trim_odd   (trim_odd),
    .cal        (cal),
    .det_en     (det_en),
    .rx_ck1g5   (rx_ck1g5),
    .des_q      (des_q),
    .sign       (sign),
    .sign_valid (sign_valid)
  );

endmodule
