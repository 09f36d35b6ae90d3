`timescale 1ps/1ps

module scrambler_tb;
  import golane_pkg::*;

  int          words = 40;
  int          lane = 0;
  logic        clk = 0, rst_n = 1;
  logic        seed_load = 0, step = 0;
  logic [22:0] seed;
  logic [15:0] data_in = '0, data_out;

  scrambler dut (.*);

  always #666 clk = !clk;

  initial begin
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("lane=%d", lane));
    seed = scrambler_seed(5'(lane));
    #1 rst_n = 0;
    #2000 rst_n = 1;
    @(negedge clk);
    $display("seed %h", seed);

    // load wins over step
    seed_load = 1;
    step = 1;
    @(negedge clk);
    seed_load = 0;

    // keystream, one word a cycle
    for (int n = 0; n < words; n++) begin
      $display("key %0d %h", n, data_out);
      @(negedge clk);
    end

    // held without step, and data passes through the keystream
    step = 0;
    data_in = 16'ha5c3;
    @(negedge clk);
    $display("held %h", data_out);
    @(negedge clk);
    $display("held %h", data_out);
    $finish;
  end

endmodule
