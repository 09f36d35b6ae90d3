`timescale 1ps / 1ps

module rx_lane_align_tb;
  import golane_pkg::*;

  localparam int PRE_WORDS  = 40;
  localparam int DATA_WORDS = 64;
  localparam int POST_WORDS = DATA_START + DATA_WORDS;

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

  // stream settings: bit offset of the word boundary against the byte pairs, lane, flips;
  // sent_lane seeds the sending scrambler and defaults to lane
  int offset = 0, lane = 5, sent_lane = -1, flips = 0, zero = 0, seed = 3, hold = 0;
  int failures = 0;

  always #333 ck1g5 = !ck1g5;
  initial begin
    #217;
    forever #666 clk_word = !clk_word;
  end

  rx_lane dut (.*);

  // keystream from the shared scrambler, word n after the marker's last word
  logic        key_clk = 1'b0, key_rst_n = 1'b0, key_load = 1'b0, key_step = 1'b0;
  logic [15:0] key_word;
  logic [15:0] keystream [POST_WORDS];
  logic [22:0] key_seed;

  assign key_seed = scrambler_seed(5'(sent_lane));

  scrambler u_key (
    .clk       (key_clk),
    .rst_n     (key_rst_n),
    .seed_load (key_load),
    .seed      (key_seed),
    .step      (key_step),
    .data_in   (16'h0000),
    .data_out  (key_word)
  );

  task automatic key_tick();
    #5 key_clk = 1'b1;
    #5 key_clk = 1'b0;
  endtask

  // transmitted words after the marker's last word, and the data the lane must return
  logic [15:0] sent [POST_WORDS];
  logic [15:0] data [POST_WORDS];
  logic        stream [$];
  logic [6:0]  prbs_q = 7'h3a;

  function automatic logic prbs_bit();
    logic value = prbs_q[0] ^ prbs_q[1];
    prbs_q = {value, prbs_q[6:1]};
    return value;
  endfunction

  task automatic build();
    logic [15:0] value;
    key_rst_n = 1'b1;
    key_load  = 1'b1;
    key_tick();
    key_load = 1'b0;
    key_step = 1'b1;
    for (int n = 1; n < POST_WORDS; n++) begin
      keystream[n] = key_word;
      key_tick();
    end

    for (int i = 0; i < offset + 16 * PRE_WORDS; i++) stream.push_back(prbs_bit());
    for (int n = 0; n < MARKER_ONES_WORDS; n++) begin
      for (int i = 0; i < 16; i++) stream.push_back(MARKER_ONES[i]);
    end
    for (int i = 0; i < 16; i++) stream.push_back(MARKER_LAST[i]);
    for (int n = 1; n < POST_WORDS; n++) begin
      if (n < DATA_START) begin
        for (int i = 0; i < 16; i++) value[i] = prbs_bit();
        data[n] = value;
      end else begin
        data[n] = zero ? 16'h0000 : 16'($urandom);
        value   = data[n] ^ keystream[n];
      end
      // isolated wrong bits inside the checked words cost three errors each
      if (flips >= 1 && n == 100) value[5] = !value[5];
      if (flips >= 2 && n == 300) value[9] = !value[9];
      if (n < DATA_START) data[n] = value;
      sent[n] = value;
      for (int i = 0; i < 16; i++) stream.push_back(value[i]);
    end
    for (int i = 0; i < 64; i++) stream.push_back(1'b0);
  endtask

  // bytes onto des_q once streaming starts
  logic streaming = 1'b0;
  int   position = 0;

  always @(posedge ck1g5) begin
    logic [7:0] next;
    next = '0;
    if (streaming && position + 8 <= stream.size()) begin
      for (int i = 0; i < 8; i++) next[i] = stream[position + i];
      position += 8;
    end
    des_q <= next;
  end

  // words out of the lane, counted from the marker
  int marker_count = 0, index = -1, prbs_mismatch = 0, data_mismatch = 0, compared = 0;

  always @(posedge clk_word) begin
    if (rst_n) begin
      if (word_marker) begin
        marker_count++;
        index = 0;
        if (word != MARKER_LAST) begin
          $display("check marker_word FAIL (%h)", word);
          failures++;
        end
      end else if (index >= 0) begin
        index++;
        if (index < POST_WORDS) begin
          compared++;
          if (word != data[index]) begin
            if (index < DATA_START) prbs_mismatch++;
            else data_mismatch++;
            if (prbs_mismatch + data_mismatch <= 4) begin
              $display("word %0d: %h, expected %h", index, word, data[index]);
            end
          end
        end
      end
    end
  end

  task automatic check(input string name, input logic good, input int got);
    if (good) begin
      $display("check %s ok (%0d)", name, got);
    end else begin
      $display("check %s FAIL (%0d)", name, got);
      failures++;
    end
  endtask

  initial begin
    int words;
    logic start;
    void'($value$plusargs("offset=%d", offset));
    void'($value$plusargs("lane=%d", lane));
    void'($value$plusargs("flips=%d", flips));
    void'($value$plusargs("zero=%d", zero));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("hold=%d", hold));
    if (!$value$plusargs("sent_lane=%d", sent_lane)) sent_lane = lane;
    void'($urandom(seed));
    build();

    // the hold moves the lane's reset release against the stream by whole lane cycles
    repeat (4) @(posedge clk_word);
    repeat (hold) @(posedge ck1g5);
    #10 rst_n = 1'b1;
    repeat (8) @(posedge clk_word);

    logical_lane <= 5'(lane);
    cmd          <= CMD_ALIGN;
    @(posedge clk_word);
    start = done_toggle;
    cmd_toggle <= !cmd_toggle;
    repeat (8) @(posedge clk_word);
    streaming = 1'b1;

    words = 0;
    while (done_toggle == start && words < 1500) begin
      @(posedge clk_word);
      words++;
    end
    $display("align words = %0d", words);
    repeat (POST_WORDS - DATA_START + 16) @(posedge clk_word);

    $display("marker_count = %0d", marker_count);
    $display("compared = %0d", compared);
    $display("prbs_mismatch = %0d", prbs_mismatch);
    $display("data_mismatch = %0d", data_mismatch);
    $display("check_errors = %0d", status.check_errors);
    $display("aligned = %0d", status.aligned);
    check("done", done_toggle != start, words);
    check("marker_once", marker_count == 1, marker_count);
    check("compared_all", compared == POST_WORDS - 1, compared);
    check("prbs_words", prbs_mismatch == 0, prbs_mismatch);
    check("data_words", data_mismatch == 0, data_mismatch);
    check("aligned", status.aligned, status.aligned);
    check("check_errors", status.check_errors == 16'(3 * flips), status.check_errors);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5us;
    $display("check time FAIL");
    $fatal(1, "time limit");
  end

endmodule
