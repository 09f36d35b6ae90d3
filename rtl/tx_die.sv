module tx_die
  import golane_pkg::*;
#(
  parameter int unsigned FOLLOW_TIMEOUT = 32'd100_663_296
) (
  input  logic              clk_core,
  input  logic              rst_n,
  input  logic [15:0][15:0] core_word,
  output logic              link_up,
  input  logic [17:0]       ser_ck1g5,
  output logic [17:0][7:0]  ser_d,
  output logic              sb_out_clk,
  output logic              sb_out_data,
  input  logic              sb_in_clk,
  input  logic              sb_in_data
);

  logic              wr_en;
  logic [17:0][17:0] entry;
  logic [17:0][4:0]  logical_lane;

  tx_control #(.FOLLOW_TIMEOUT(FOLLOW_TIMEOUT)) u_control (
    .clk_core     (clk_core),
    .rst_n        (rst_n),
    .core_word    (core_word),
    .link_up      (link_up),
    .wr_en        (wr_en),
    .entry        (entry),
    .logical_lane (logical_lane),
    .sb_out_clk   (sb_out_clk),
    .sb_out_data  (sb_out_data),
    .sb_in_clk    (sb_in_clk),
    .sb_in_data   (sb_in_data)
  );

  for (genvar i = 0; i < LANES; i++) begin : g_lane
    tx_lane u_lane (
      .ser_ck1g5    (ser_ck1g5[i]),
      .rst_n        (rst_n),
      .ser_d        (ser_d[i]),
      .clk_core     (clk_core),
      .wr_en        (wr_en),
      .wr_entry     (entry[i]),
      .logical_lane (logical_lane[i])
    );
  end

endmodule
