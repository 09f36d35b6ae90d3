`timescale 1ps/1ps

module word_fifo_tb #(parameter int START_BEHIND = 2);

  int wr_period = 1333;
  int rd_period = 1333;
  int rd_phase = 0;
  int rd_every = 1;
  int wr_every = 1;
  int rd_reset_ps = 0;
  int wr_reset_ps = 0;
  int reads_wanted = 200;

  logic        wr_clk = 0, rd_clk = 0;
  logic        wr_rst_n = 1, rd_rst_n = 1;
  logic        wr_en, rd_en;
  logic [17:0] wr_data = 0;
  logic [17:0] rd_data;
  logic        overflow, rd_started, underflow;

  word_fifo #(.WIDTH(18), .START_BEHIND(START_BEHIND)) dut (.*);

  // writes carry a count; the time of each write is kept by value
  longint write_time [0:4095];
  int     reads = 0, errors = 0, expected = -1;
  longint latency_min = 64'h7fffffff, latency_max = 0;
  logic   rd_toggle = 0, read_pending = 0;

  initial begin
    void'($value$plusargs("wr_period=%d", wr_period));
    void'($value$plusargs("rd_period=%d", rd_period));
    void'($value$plusargs("rd_phase=%d", rd_phase));
    void'($value$plusargs("rd_every=%d", rd_every));
    void'($value$plusargs("wr_every=%d", wr_every));
    void'($value$plusargs("rd_reset=%d", rd_reset_ps));
    void'($value$plusargs("wr_reset=%d", wr_reset_ps));
    void'($value$plusargs("reads=%d", reads_wanted));
    fork
      forever #(wr_period / 2) wr_clk = !wr_clk;
      begin
        #(rd_phase);
        forever #(rd_period / 2) rd_clk = !rd_clk;
      end
      begin
        #1 wr_rst_n = 0;
        rd_rst_n = 0;
      end
      begin
        #(wr_reset_ps + 5000);
        @(negedge wr_clk) wr_rst_n = 1;
      end
      begin
        #(rd_reset_ps + 5000);
        @(negedge rd_clk) rd_rst_n = 1;
      end
    join_none
  end

  // writer, one entry every wr_every cycles once out of reset
  logic wr_toggle = 0;

  always @(posedge wr_clk) begin
    if (dut.wr_rst_sync_n) begin
      wr_toggle <= (wr_every == 1) ? 1'b1 : !wr_toggle;
    end
    if (wr_en) begin
      write_time[wr_data[11:0]] = $time;
      wr_data <= wr_data + 1;
    end
  end
  assign wr_en = dut.wr_rst_sync_n && (wr_every == 1 || wr_toggle);

  // reader, one entry every rd_every cycles
  always @(posedge rd_clk) begin
    if (rd_rst_n) begin
      rd_toggle <= (rd_every == 1) ? 1'b1 : !rd_toggle;
    end
  end
  assign rd_en = rd_rst_n && (rd_every == 1 || rd_toggle);

  // check each entry read
  always @(posedge rd_clk) begin
    read_pending <= rd_en && (rd_started || dut.start);
    if (read_pending) begin
      int value;
      longint latency;
      value = int'(rd_data);
      if (expected >= 0 && value != expected) begin
        errors++;
        if (errors < 5) $display("error: read %0d, expected %0d", value, expected);
      end
      expected = value + 1;
      latency = $time - write_time[value % 4096];
      if (reads > 4) begin
        if (latency < latency_min) latency_min = latency;
        if (latency > latency_max) latency_max = latency;
      end
      reads++;
      if (reads == reads_wanted) begin
        $display("reads %0d errors %0d latency_min_ps %0d latency_max_ps %0d underflow %0d overflow %0d",
                 reads, errors, latency_min, latency_max, underflow, overflow);
        $finish;
      end
    end
  end

  initial begin
    #(64'd5000000);
    $display("timeout reads %0d underflow %0d overflow %0d", reads, underflow, overflow);
    $finish;
  end

endmodule
