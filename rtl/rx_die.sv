module rx_die import golane_pkg::*; (
  input  logic                          clk_word,
  input  logic                          rst_n,
  input  logic [LANES-1:0]              ck1g5,
  input  logic [LANES-1:0][7:0]         des_q,
  input  logic [LANES-1:0]              sign,
  input  logic [LANES-1:0]              sign_valid,
  output logic [LANES-1:0][UNITS-1:0]   code_u,
  output logic [LANES-1:0][4:0]         trim_even,
  output logic [LANES-1:0][4:0]         trim_odd,
  output logic [LANES-1:0]              cal,
  output logic [LANES-1:0]              det_en,
  output logic [LOGICAL_LANES-1:0][15:0] word,
  output logic                          word_valid,
  output logic                          link_up,
  output logic                          link_failed,
  input  logic [7:0]                    reg_addr,
  input  logic                          reg_write,
  input  logic [31:0]                   reg_wdata,
  output logic [31:0]                   reg_rdata,
  output logic                          sb_out_clk,
  output logic                          sb_out_data,
  input  logic                          sb_in_clk,
  input  logic                          sb_in_data
);

  lane_cmd_e [LANES-1:0]        lane_cmd;
  logic [LANES-1:0]             lane_cmd_toggle;
  logic [LANES-1:0][4:0]        lane_logical;
  logic [LANES-1:0]             lane_done_toggle;
  lane_status_t [LANES-1:0]     lane_status;
  logic [LANES-1:0][CODE_BITS-1:0] lane_code_gray;
  logic [LANES-1:0]             lane_pinned;
  logic [LANES-1:0][15:0]       lane_word;
  logic [LANES-1:0]             lane_word_marker;

  // lane slices
  for (genvar i = 0; i < LANES; i++) begin : g_lane
    rx_lane u_lane (
      .ck1g5        (ck1g5[i]),
      .rst_n        (rst_n),
      .des_q        (des_q[i]),
      .sign         (sign[i]),
      .sign_valid   (sign_valid[i]),
      .code_u       (code_u[i]),
      .trim_even    (trim_even[i]),
      .trim_odd     (trim_odd[i]),
      .cal          (cal[i]),
      .det_en       (det_en[i]),
      .clk_word     (clk_word),
      .cmd          (lane_cmd[i]),
      .cmd_toggle   (lane_cmd_toggle[i]),
      .logical_lane (lane_logical[i]),
      .done_toggle  (lane_done_toggle[i]),
      .status       (lane_status[i]),
      .code_gray    (lane_code_gray[i]),
      .pinned       (lane_pinned[i]),
      .word         (lane_word[i]),
      .word_marker  (lane_word_marker[i])
    );
  end

  // control slice
  rx_control u_control (
    .clk_word         (clk_word),
    .rst_n            (rst_n),
    .lane_cmd         (lane_cmd),
    .lane_cmd_toggle  (lane_cmd_toggle),
    .lane_logical     (lane_logical),
    .lane_done_toggle (lane_done_toggle),
    .lane_status      (lane_status),
    .lane_code_gray   (lane_code_gray),
    .lane_pinned      (lane_pinned),
    .lane_word        (lane_word),
    .lane_word_marker (lane_word_marker),
    .word             (word),
    .word_valid       (word_valid),
    .link_up          (link_up),
    .link_failed      (link_failed),
    .reg_addr         (reg_addr),
    .reg_write        (reg_write),
    .reg_wdata        (reg_wdata),
    .reg_rdata        (reg_rdata),
    .sb_out_clk       (sb_out_clk),
    .sb_out_data      (sb_out_data),
    .sb_in_clk        (sb_in_clk),
    .sb_in_data       (sb_in_data)
  );

endmodule
