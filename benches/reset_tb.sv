`timescale 1ps/1fs

module reset_tb;
  import golane_pkg::*;

  localparam real CORE_HALF = 666.667;
  localparam real LANE_HALF = 333.333;
  localparam int SAMPLES = 64;

  logic              clk_core, clk_word, rst_n;
  logic [17:0]       tx_ck1g5, rx_ck1g5;
  logic [17:0][7:0]  ser_d, des_q;
  logic [17:0]       sign, sign_valid, cal, det_en;
  logic [17:0][93:0] code_u;
  logic [17:0][4:0]  trim_even, trim_odd;
  logic [15:0][15:0] core_word, rx_word;
  logic              word_valid, rx_link_up, link_failed, tx_link_up;
  logic [7:0]        reg_addr;
  logic              reg_write;
  logic [31:0]       reg_wdata, reg_rdata;
  logic              tx_sb_clk, tx_sb_data, rx_sb_clk, rx_sb_data;

  tx_die tx (
    .clk_core, .rst_n, .core_word, .link_up(tx_link_up),
    .ser_ck1g5(tx_ck1g5), .ser_d,
    .sb_out_clk(tx_sb_clk), .sb_out_data(tx_sb_data),
    .sb_in_clk(rx_sb_clk), .sb_in_data(rx_sb_data));

  rx_die rx (
    .clk_word, .rst_n, .ck1g5(rx_ck1g5), .des_q, .sign, .sign_valid,
    .code_u, .trim_even, .trim_odd, .cal, .det_en,
    .word(rx_word), .word_valid, .link_up(rx_link_up), .link_failed,
    .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
    .sb_out_clk(rx_sb_clk), .sb_out_data(rx_sb_data),
    .sb_in_clk(tx_sb_clk), .sb_in_data(tx_sb_data));

  // every output of both dies, one vector
  wire [2347:0] outputs = {ser_d, tx_link_up, tx_sb_clk, tx_sb_data,
                           code_u, trim_even, trim_odd, cal, det_en, rx_word, word_valid,
                           rx_link_up, link_failed, reg_rdata, rx_sb_clk, rx_sb_data};
  logic [2347:0] unknown = '0;

  // clocks: lanes at their own phases
  initial begin
    clk_core = 0;
    forever #(CORE_HALF) clk_core = ~clk_core;
  end
  initial begin
    clk_word = 0;
    #(217.0);
    forever #(CORE_HALF) clk_word = ~clk_word;
  end
  for (genvar n = 0; n < LANES; n++) begin : lane_clocks
    initial begin
      tx_ck1g5[n] = 0;
      rx_ck1g5[n] = 0;
      #(41.667 * (n % 8));
      fork
        forever #(LANE_HALF) tx_ck1g5[n] = ~tx_ck1g5[n];
        begin
          #(13.0 * n);
          forever #(LANE_HALF) rx_ck1g5[n] = ~rx_ck1g5[n];
        end
      join
    end
  end

  // inputs at known levels; the die reset is the only one
  initial begin
    core_word = '0;
    des_q = '0;
    sign = '0;
    sign_valid = '0;
    reg_addr = 8'h01;
    reg_write = 0;
    reg_wdata = '0;
  end

  task automatic sample();
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
  endtask

  initial begin
    int unknown_bits;

    // held in reset, then released
    rst_n = 0;
    repeat (4) @(posedge clk_core);
    for (int k = 0; k < SAMPLES; k++) begin
      @(negedge clk_core);
      sample();
    end
    rst_n = 1;
    for (int k = 0; k < 4 * SAMPLES; k++) begin
      @(negedge clk_word);
      sample();
    end

    unknown_bits = 0;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (unknown[bit_index]) unknown_bits++;
    $display("reset_outputs unknown_bits %0d checked_bits %0d", unknown_bits, $bits(outputs));
    $finish;
  end

endmodule
