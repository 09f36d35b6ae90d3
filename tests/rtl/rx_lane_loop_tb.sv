`timescale 1ps / 1ps

module rx_lane_loop_tb;
  import golane_pkg::*;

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

  // stand-in settings
  string mode = "train";
  int    lock = 60, ui = 32, low = 0, high = 94, flip = 0, stuck = 0, seed = 5;
  int    quiet = 0;  // 1: every word without transitions, 2: every second word
  int    failures = 0;

  always #333 ck1g5 = !ck1g5;
  initial begin
    #217;
    forever #666 clk_word = !clk_word;
  end

  rx_lane dut (.*);

  // code from the pins, which must form a thermometer
  int   pin_code = 47;
  logic pin_shape = 1'b1;

  always @(code_u) begin
    int count;
    count = 0;
    for (int k = 0; k < UNITS; k++) begin
      count += code_u[k];
    end
    pin_code  = count;
    pin_shape = code_u == ~({UNITS{1'b1}} << count);
  end

  // sawtooth detector: late above the lock code, early above the half-UI point
  function automatic logic late(input int code);
    int phase = (code - lock + 16 * ui) % ui;
    return phase >= 1 && phase < ui / 2;
  endfunction

  // PRBS7 bits, b[n] = b[n-7] ^ b[n-6]
  logic [6:0] prbs_q = 7'h5b;
  logic       last_bit = 1'b0;

  function automatic logic [7:0] prbs_byte();
    logic [7:0] bits;
    for (int i = 0; i < 8; i++) begin
      bits[i] = prbs_q[0] ^ prbs_q[1];
      prbs_q  = {bits[i], prbs_q[6:1]};
    end
    return bits;
  endfunction

  // lane stand-in
  // Edge e carries byte e; the detector word of edges k and k+1 (k even) gets its sign at
  // edge k+3.
  int         edge_count = 0;
  int         word_code [4];
  logic       word_quiet [4];
  logic       quiet_now = 1'b0;
  int         code_now, code_last = 47, since_step = 0, shortest = 1 << 30, steps = 0;
  longint     spacing_sum = 0;

  always @(posedge ck1g5) begin
    int         e, w;
    logic [7:0] next;
    logic       value;
    edge_count++;
    e = edge_count + 1;
    code_now = pin_code;

    if (e % 2 == 0) begin
      w = e / 2;
      quiet_now = (quiet == 1) || (quiet == 2 && w % 2 == 1);
      word_code[w % 4]  = code_now;
      word_quiet[w % 4] = quiet_now;
    end
    next = quiet_now ? {8{last_bit}} : prbs_byte();
    last_bit = next[7];
    if (code_now < low || code_now > high) begin
      next[3] = !next[3];
    end
    des_q <= next;

    if ((e - 3) % 2 == 0 && det_en) begin
      w = (e - 3) / 2;
      if (stuck == 1) value = 1'b1;
      else if (stuck == 2) value = 1'b0;
      else if (word_quiet[w % 4]) value = 1'b1;
      else value = late(word_code[w % 4]);
      if (flip > 0 && $urandom_range(99) < flip) value = !value;
      sign       <= value;
      sign_valid <= 1'b1;
    end else begin
      sign_valid <= 1'b0;
    end
  end

  // code monitor
  always @(posedge ck1g5) begin
    if (rst_n) begin
      if (!pin_shape) begin
        $display("check thermometer FAIL at %0t", $time);
        failures++;
      end
      since_step++;
      if (code_now != code_last) begin
        if (code_now - code_last > 1 || code_last - code_now > 1) begin
          $display("check single_step FAIL: %0d to %0d", code_last, code_now);
          failures++;
        end
        if (steps > 0) begin
          spacing_sum += since_step;
          if (since_step < shortest) shortest = since_step;
        end
        steps++;
        since_step = 0;
        code_last  = code_now;
      end
    end
  end

  task automatic command(input lane_cmd_e next, input int limit, output int words);
    logic start;
    @(posedge clk_word);
    cmd <= next;
    @(posedge clk_word);
    start = done_toggle;
    cmd_toggle <= !cmd_toggle;
    words = 0;
    while (done_toggle == start && words < limit) begin
      @(posedge clk_word);
      words++;
    end
  endtask

  task automatic check(input string name, input logic good, input int got);
    if (good) begin
      $display("check %s ok (%0d)", name, got);
    end else begin
      $display("check %s FAIL (%0d)", name, got);
      failures++;
    end
  endtask

  function automatic int distance(input int a, input int b);
    return a > b ? a - b : b - a;
  endfunction

  function automatic int gray_to_code(input logic [CODE_BITS-1:0] value);
    logic [CODE_BITS-1:0] binary;
    binary[CODE_BITS-1] = value[CODE_BITS-1];
    for (int i = CODE_BITS - 2; i >= 0; i--) binary[i] = binary[i + 1] ^ value[i];
    return binary;
  endfunction

  task automatic train();
    int words;
    command(CMD_DESKEW, 2000, words);
    $display("deskew words = %0d", words);
    $display("lock_code = %0d", status.lock_code);
    check("deskew_done", words < 2000, words);
    check("locked", status.locked, status.locked);
    check("lock_code", distance(status.lock_code, lock) <= 1, status.lock_code);

    command(CMD_UI, 2000, words);
    $display("ui words = %0d", words);
    $display("ui_codes = %0d", status.ui_codes);
    check("ui_done", words < 2000, words);
    check("ui_codes", distance(status.ui_codes, ui) <= 1, status.ui_codes);
    check("ui_return", distance(pin_code, status.lock_code) <= 1, pin_code);

    command(CMD_MARGIN, 3000, words);
    $display("margin words = %0d", words);
    $display("pass_low = %0d", status.pass_low);
    $display("pass_high = %0d", status.pass_high);
    check("margin_done", words < 3000, words);
    check("pass_low", status.pass_low == (low < 0 ? 0 : low), status.pass_low);
    check("pass_high", status.pass_high == (high > 94 ? 94 : high), status.pass_high);
    check("margin_return", distance(pin_code, status.lock_code) <= 1, pin_code);

    // tracking resumes
    repeat (200) @(posedge clk_word);
    // wrong signs let the loop wander a code further
    check("tracking", distance(pin_code, lock) <= (flip > 0 ? 2 : 1), pin_code);
    check("code_gray", gray_to_code(code_gray) == pin_code, gray_to_code(code_gray));
    check("not_pinned", !pinned, pinned);
  endtask

  // tracking at the data-mode rate until the code pins at one end
  task automatic rate();
    int words, end_code;
    end_code = stuck == 1 ? 0 : 94;
    steps = 0;
    command(CMD_ALIGN, 2, words);
    while (pin_code != end_code && words < 2000) begin
      @(posedge clk_word);
      words++;
      if (pinned) begin
        $display("check pinned_early FAIL at code %0d", pin_code);
        failures++;
      end
    end
    check("reached_end", pin_code == end_code, pin_code);
    repeat (100) @(posedge clk_word);
    $display("steps = %0d", steps);
    $display("shortest_cycles = %0d", shortest);
    $display("mean_cycles = %0.2f", real'(spacing_sum) / real'(steps - 1));
    check("steps", steps == 47, steps);
    check("spacing", shortest >= 32, shortest);
    check("rate", real'(spacing_sum) / real'(steps - 1) < 34.0, int'(spacing_sum / (steps - 1)));
    check("clamped", pin_code == end_code, pin_code);
    check("pinned", pinned, pinned);
    check("code_gray", gray_to_code(code_gray) == end_code, gray_to_code(code_gray));
  endtask

  // words without transitions carry a false "late"; they must not move the code
  task automatic silent();
    int words;
    quiet = 1;
    command(CMD_DESKEW, 400, words);
    check("quiet_no_done", words == 400, words);
    check("quiet_held", pin_code == 47, pin_code);
    quiet = 2;
    words = 0;
    begin
      logic start = done_toggle;
      while (done_toggle == start && words < 2000) begin
        @(posedge clk_word);
        words++;
      end
    end
    $display("lock_code = %0d", status.lock_code);
    check("mixed_done", words < 2000, words);
    check("mixed_locked", status.locked, status.locked);
    check("mixed_lock_code", distance(status.lock_code, lock) <= 1, status.lock_code);
  endtask

  initial begin
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("lock=%d", lock));
    void'($value$plusargs("ui=%d", ui));
    void'($value$plusargs("low=%d", low));
    void'($value$plusargs("high=%d", high));
    void'($value$plusargs("flip=%d", flip));
    void'($value$plusargs("stuck=%d", stuck));
    void'($value$plusargs("seed=%d", seed));
    void'($urandom(seed));
    repeat (4) @(posedge clk_word);
    rst_n = 1'b1;
    repeat (8) @(posedge clk_word);
    check("reset_code", pin_code == 47, pin_code);

    if (mode == "train") train();
    else if (mode == "rate") rate();
    else if (mode == "quiet") silent();
    else begin
      $display("check mode FAIL: unknown mode %s", mode);
      failures++;
    end

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #10us;
    $display("check time FAIL");
    $fatal(1, "time limit");
  end

endmodule
