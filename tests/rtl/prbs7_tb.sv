`timescale 1ps/1ps

module prbs7_tb;

  int          words = 40;
  logic        clk = 0, rst_n = 1, step = 0;
  logic [15:0] word;

  prbs7_gen dut (.*);

  always #666 clk = !clk;

  initial begin
    void'($value$plusargs("words=%d", words));
    #1 rst_n = 0;
    #2000 rst_n = 1;
    @(negedge clk);

    // two cycles without step hold the word
    $display("word %h", word);
    @(negedge clk);
    $display("word %h", word);
    step = 1;
    @(negedge clk);
    for (int n = 1; n < words; n++) begin
      $display("word %h", word);
      @(negedge clk);
    end
    $finish;
  end

endmodule
