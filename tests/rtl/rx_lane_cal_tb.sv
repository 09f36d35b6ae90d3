`timescale 1ps / 1ps

module rx_lane_cal_tb;
  import golane_pkg::*;

  localparam int CASES = 6;

  // offsets in mV, even and odd sampler
  real offset_even [CASES] = '{30.0, 2.0, -70.0, 95.0, -10.0, 85.0};
  real offset_odd  [CASES] = '{-42.0, 60.0, 80.0, -20.0, -95.0, -80.0};

  logic                 ck1g5 = 1'b0, clk_word = 1'b0, rst_n = 1'b0;
  logic [7:0]           des_q = '0;
  logic                 sign = 1'b0, sign_valid = 1'b0;
  logic [UNITS-1:0]     code_u;
  logic [4:0]           trim_even, trim_odd;
  logic                 cal, det_en;
  lane_cmd_e            cmd = CMD_IDLE;
  logic                 cmd_toggle = 1'b0;
  logic [4:0]           logical_lane = 5'd0;
  logic                 done_toggle;
  lane_status_t         status;
  logic [CODE_BITS-1:0] code_gray;
  logic                 pinned, word_marker;
  logic [15:0]          word;

  int   seed = 11;
  int   failures = 0;
  real  now_even = 0.0, now_odd = 0.0;

  always #333 ck1g5 = !ck1g5;
  initial begin
    #217;
    forever #666 clk_word = !clk_word;
  end

  rx_lane dut (.*);

  // sampler stand-in: the threshold rises 5.5 mV a trim code
  function automatic logic decide(input real offset, input logic [4:0] trim);
    real threshold;
    threshold = offset + 5.5 * (real'(trim) - 16.0) + real'($dist_normal(seed, 0, 1000)) / 1000.0;
    return threshold < 0.0;
  endfunction

  always @(posedge ck1g5) begin
    logic [7:0] next;
    for (int i = 0; i < 8; i += 2) begin
      next[i]     = cal ? decide(now_even, trim_even) : 1'b0;
      next[i + 1] = cal ? decide(now_odd, trim_odd) : 1'b0;
    end
    des_q <= next;
  end

  // largest trim whose threshold is still below zero
  function automatic int expected_trim(input real offset);
    int best = 0;
    for (int k = 0; k < 32; k++) begin
      if (offset + 5.5 * (real'(k) - 16.0) < 0.0) best = k;
    end
    return best;
  endfunction

  function automatic logic expected_fail(input real offset);
    return offset + 5.5 * (31.0 - 16.0) < 0.0 || offset + 5.5 * (0.0 - 16.0) > 0.0;
  endfunction

  task automatic command(input lane_cmd_e next, output int words);
    logic start;
    @(posedge clk_word);
    cmd <= next;
    @(posedge clk_word);
    start = done_toggle;
    cmd_toggle <= !cmd_toggle;
    words = 0;
    while (done_toggle == start && words < 4000) begin
      @(posedge clk_word);
      words++;
    end
    if (done_toggle == start) begin
      $display("check done_%0d FAIL (no done)", next);
      failures++;
    end
  endtask

  task automatic check(input string name, input int got, input int want);
    if (got == want) begin
      $display("check %s ok (%0d)", name, got);
    end else begin
      $display("check %s FAIL: %0d, expected %0d", name, got, want);
      failures++;
    end
  endtask

  initial begin
    int words;
    void'($value$plusargs("seed=%d", seed));
    repeat (4) @(posedge clk_word);
    rst_n = 1'b1;
    repeat (8) @(posedge clk_word);
    check("trim_even_reset", trim_even, 16);
    check("cal_reset", cal, 0);

    for (int n = 0; n < CASES; n++) begin
      now_even = offset_even[n];
      now_odd  = offset_odd[n];
      command(CMD_CAL, words);
      $display("calibration words = %0d", words);
      $display("case %0d offset_even_mv = %0.1f trim_even = %0d fail_even = %0d", n,
               now_even, status.trim_even, status.trim_fail_even);
      $display("case %0d offset_odd_mv = %0.1f trim_odd = %0d fail_odd = %0d", n,
               now_odd, status.trim_odd, status.trim_fail_odd);
      check($sformatf("trim_even_%0d", n), status.trim_even, expected_trim(now_even));
      check($sformatf("trim_odd_%0d", n), status.trim_odd, expected_trim(now_odd));
      check($sformatf("fail_even_%0d", n), status.trim_fail_even, expected_fail(now_even));
      check($sformatf("fail_odd_%0d", n), status.trim_fail_odd, expected_fail(now_odd));
      check($sformatf("trim_pins_%0d", n), {trim_even, trim_odd},
            {status.trim_even, status.trim_odd});
      check($sformatf("cal_after_%0d", n), cal, 0);
    end

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20us;
    $display("check time FAIL");
    $fatal(1, "time limit");
  end

endmodule
