`timescale 1ps/1ps

module sideband_tb;
  import golane_pkg::*;

  int tx_period = 1333;
  int rx_period = 1333;
  int rx_phase = 0;
  int wire_delay = 0;
  int frames = 20;
  int corrupt_frame = -1;
  int corrupt_bit = 0;
  int seed = 1;

  logic    tx_clk = 0, rx_clk = 0, rst_n = 1;
  logic    send = 0, busy;
  sb_msg_t msg_in, msg_out;
  logic    sb_clk, sb_data, corrupt = 0;
  logic    wire_clk = 0, wire_data = 0;
  logic    valid, parity_error;

  sideband_tx u_tx (.clk(tx_clk), .rst_n, .send, .msg(msg_in), .busy, .sb_clk, .sb_data);
  sideband_rx u_rx (.clk(rx_clk), .rst_n, .sb_clk(wire_clk), .sb_data(wire_data), .valid,
                    .parity_error, .msg(msg_out));

  // wire, same delay on clock and data
  always @(sb_clk) wire_clk <= #(wire_delay) sb_clk;
  always @(sb_data or corrupt) wire_data <= #(wire_delay) sb_data ^ corrupt;

  logic [31:0] sent [$];
  int received = 0, errors = 0, parity_errors = 0;

  initial begin
    void'($value$plusargs("tx_period=%d", tx_period));
    void'($value$plusargs("rx_period=%d", rx_period));
    void'($value$plusargs("rx_phase=%d", rx_phase));
    void'($value$plusargs("delay=%d", wire_delay));
    void'($value$plusargs("frames=%d", frames));
    void'($value$plusargs("corrupt_frame=%d", corrupt_frame));
    void'($value$plusargs("corrupt_bit=%d", corrupt_bit));
    void'($value$plusargs("seed=%d", seed));
    void'($urandom(seed));
    fork
      forever #(tx_period / 2) tx_clk = !tx_clk;
      begin
        #(rx_phase);
        forever #(rx_period / 2) rx_clk = !rx_clk;
      end
    join_none
    #1 rst_n = 0;
    #20000 rst_n = 1;
    #10000;

    // frames back to back, as fast as busy allows
    for (int n = 0; n < frames; n++) begin
      sb_msg_t m;
      m.kind = msg_type_e'(4'h8 | 4'($urandom_range(0, 7)));
      m.lane = 5'($urandom);
      m.payload = 22'($urandom);
      m.parity = 1'($urandom);
      @(posedge tx_clk);
      while (busy) @(posedge tx_clk);
      msg_in <= m;
      send <= 1;
      sent.push_back(m);
      @(posedge tx_clk);
      send <= 0;
      if (n == corrupt_frame) begin
        // invert the line for one bit of this frame
        repeat (corrupt_bit + 1) @(negedge sb_clk);
        #(tx_period / 4) corrupt = 1;
        @(negedge sb_clk);
        #(tx_period / 4) corrupt = 0;
      end
    end
    repeat (200) @(posedge rx_clk);
    $display("frames %0d received %0d errors %0d parity_errors %0d", frames, received,
             errors, parity_errors);
    $finish;
  end

  // compare in order
  always @(posedge rx_clk) begin
    if (parity_error) begin
      parity_errors++;
      void'(sent.pop_front());
    end
    if (valid) begin
      sb_msg_t expected;
      expected = sb_msg_t'(sent.pop_front());
      received++;
      if (msg_out[31:1] !== expected[31:1] || ^msg_out !== 1'b0) begin
        errors++;
        $display("error: got %h expected %h", msg_out, expected);
      end
    end
  end

  initial begin
    #(64'd20000000);
    $display("timeout received %0d", received);
    $finish;
  end

endmodule
