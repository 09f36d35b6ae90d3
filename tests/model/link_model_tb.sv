`timescale 1ps/1fs

// Stand-in logic around link_model: each lane sends PRBS7 or a fixed byte, holds its code,
// trims and enables from plusargs, and checks what comes back.
module link_model_tb;

  localparam int LANES = 18;

  logic              clk_core;
  logic [17:0]       tx_ck1g5;
  wire  [17:0][7:0]  ser_d;
  logic              clk_word;
  logic [17:0]       rx_ck1g5;
  logic [17:0][7:0]  des_q;
  logic [17:0]       sign;
  logic [17:0]       sign_valid;
  wire  [17:0][93:0] code_u;
  logic [17:0][4:0]  trim_even;
  logic [17:0][4:0]  trim_odd;
  logic [17:0]       cal;
  logic [17:0]       det_en;

  link_model model (.*);

  // settings
  int  code;
  int  step_code;
  int  step_ns;
  int  trim;
  int  pattern;
  int  sparse;
  int  watch;
  int  settle_ns;
  int  stop_ns;
  bit  prbs;

  initial begin
    if (!$value$plusargs("code=%d", code)) code = 47;
    if (!$value$plusargs("step_code=%d", step_code)) step_code = code;
    if (!$value$plusargs("step_ns=%d", step_ns)) step_ns = 1 << 30;
    if (!$value$plusargs("trim=%d", trim)) trim = 16;
    if (!$value$plusargs("pattern=%h", pattern)) pattern = 'h55;
    if (!$value$plusargs("sparse=%d", sparse)) sparse = 0;
    if (!$value$plusargs("watch=%d", watch)) watch = 0;
    if (!$value$plusargs("settle_ns=%d", settle_ns)) settle_ns = 60;
    if (!$value$plusargs("stop_ns=%d", stop_ns)) stop_ns = 200;
    prbs = $test$plusargs("prbs");
    trim_even = {LANES{5'(trim)}};
    trim_odd = {LANES{5'(trim)}};
    cal = $test$plusargs("cal") ? '1 : '0;
    det_en = $test$plusargs("det_en") ? '1 : '0;
    #(real'(stop_ns) * 1000.0);
    $finish;
  end

  function automatic logic [93:0] thermometer(input int value);
    logic [93:0] units;
    for (int unit = 0; unit < 94; unit++) units[unit] = unit < value;
    return units;
  endfunction

  // PRBS7, b[n] = b[n-7] ^ b[n-6], bit 0 first
  function automatic logic [14:0] prbs_byte(input logic [6:0] state);
    logic [6:0] next;
    logic [7:0] value;
    next = state;
    for (int i = 0; i < 8; i++) begin
      value[i] = next[6] ^ next[5];
      next = {next[5:0], value[i]};
    end
    return {next, value};
  endfunction

  real rise_ps [$];
  real fastest_output_ps;
  initial fastest_output_ps = 1.0e9;

  // first two rising edges of each clock after the settle time
  real core_ps [$];
  real word_ps [$];
  real tx_ps [$];
  real rx_ps [$];
  always @(posedge clk_core) if ($realtime > real'(settle_ns) * 1000.0) core_ps.push_back($realtime);
  always @(posedge clk_word) if ($realtime > real'(settle_ns) * 1000.0) word_ps.push_back($realtime);
  always @(posedge tx_ck1g5[watch]) if ($realtime > real'(settle_ns) * 1000.0) tx_ps.push_back($realtime);
  always @(posedge rx_ck1g5[watch]) if ($realtime > real'(settle_ns) * 1000.0) rx_ps.push_back($realtime);

  for (genvar i = 0; i < LANES; i++) begin : lanes
    logic [6:0]  prbs_q;
    logic [7:0]  byte_q;
    logic [93:0] code_q;
    int          byte_count;
    logic [14:0] next;

    // transmitter; the code waits for the plusargs
    initial begin
      prbs_q = 7'(i * 13 + 1);
      byte_q = '0;
      byte_count = 0;
      code_q = '0;
      #1 code_q = thermometer(code);
    end

    always @(posedge tx_ck1g5[i]) begin
      next = prbs_byte(prbs_q);
      byte_count <= byte_count + 1;
      if (prbs) begin
        byte_q <= next[7:0];
        prbs_q <= next[14:8];
      end else if (sparse > 0) begin
        byte_q <= byte_count % sparse == 0 ? 8'(pattern) : 8'h00;
      end else begin
        byte_q <= 8'(pattern);
      end
    end

    assign ser_d[i] = byte_q;
    assign code_u[i] = code_q;

    // code step just after an rx_ck1g5 edge, as the logic makes it
    always @(posedge rx_ck1g5[i])
      if ($realtime >= real'(step_ns) * 1000.0) code_q <= thermometer(step_code);

    // receiver: PRBS7 check on the received bits, self-synchronising
    logic [6:0]  history;
    int          bits;
    int          errors;
    int          ones;
    int          even_ones;
    int          odd_ones;
    int          signs;
    int          late_signs;
    int          quiet_words;
    int          quiet_late;
    int          busy_words;
    int          busy_early;
    int          valid_run;
    int          edges;
    int          position_ones [8];
    logic [7:0]  received [5];
    real         last_rise_ps;

    initial begin
      history = '0;
      bits = 0;
      errors = 0;
      ones = 0;
      even_ones = 0;
      odd_ones = 0;
      signs = 0;
      late_signs = 0;
      quiet_words = 0;
      quiet_late = 0;
      busy_words = 0;
      busy_early = 0;
      valid_run = 0;
      edges = 0;
      last_rise_ps = 0.0;
      for (int k = 0; k < 5; k++) received[k] = '0;
      for (int k = 0; k < 8; k++) position_ones[k] = 0;
    end

    always @(posedge rx_ck1g5[i]) begin
      logic [16:0] word;
      int          even_moves;
      int          odd_moves;
      last_rise_ps = $realtime;
      edges++;
      if (i == watch) rise_ps.push_back($realtime);
      received[4] = received[3];
      received[3] = received[2];
      received[2] = received[1];
      received[1] = received[0];
      received[0] = des_q[i];
      if ($realtime > real'(settle_ns) * 1000.0) begin
        for (int k = 0; k < 8; k++) begin
          if (prbs && bits >= 7 && des_q[i][k] != (history[6] ^ history[5])) errors++;
          history = {history[5:0], des_q[i][k]};
          bits++;
          ones += int'(des_q[i][k]);
          position_ones[k] += int'(des_q[i][k]);
          if (k % 2 == 0) even_ones += int'(des_q[i][k]);
          else odd_ones += int'(des_q[i][k]);
        end

        // the sign sampled now judges the bytes sampled three and two edges ago
        valid_run = sign_valid[i] ? valid_run + 1 : 0;
        if (valid_run > 1) $display("error: lane %0d sign_valid high for two edges", i);
        if (sign_valid[i]) begin
          signs++;
          late_signs += int'(sign[i]);
          word = {received[2], received[3], received[4][7]};
          even_moves = 0;
          odd_moves = 0;
          for (int j = 0; j <= 13; j++)
            if (word[j + 1] != word[j]) begin
              if (j % 2 == 0) even_moves++;
              else odd_moves++;
            end
          if (word[16:1] == {16{word[0]}}) begin
            quiet_words++;
            quiet_late += int'(sign[i]);
          end else if (even_moves > 0 && odd_moves > 0) begin
            busy_words++;
            busy_early += int'(!sign[i]);
          end
        end
      end
    end

    always @(des_q[i] or sign[i] or sign_valid[i])
      if ($realtime - last_rise_ps < fastest_output_ps && edges > 0) fastest_output_ps = $realtime - last_rise_ps;

    final begin
      $display("lane %0d bits %0d errors %0d ones %0d even_ones %0d odd_ones %0d signs %0d late %0d quiet %0d quiet_late %0d busy %0d busy_early %0d",
               i, bits, errors, ones, even_ones, odd_ones, signs, late_signs, quiet_words, quiet_late, busy_words, busy_early);
      $display("positions %0d %0d %0d %0d %0d %0d %0d %0d %0d", i, position_ones[0], position_ones[1], position_ones[2],
               position_ones[3], position_ones[4], position_ones[5], position_ones[6], position_ones[7]);
    end
  end

  final begin
    $display("fastest_output_ps = %0.3f", fastest_output_ps);
    $display("clk_core_ps = %0.3f %0.3f", core_ps[0], core_ps[1]);
    $display("clk_word_ps = %0.3f %0.3f", word_ps[0], word_ps[1]);
    $display("tx_ck1g5_ps = %0.3f %0.3f", tx_ps[0], tx_ps[1]);
    $display("rx_ck1g5_ps = %0.3f %0.3f", rx_ps[0], rx_ps[1]);
    foreach (rise_ps[k])
      if (k > 0 && rise_ps[k] > real'(step_ns) * 1000.0 - 3000.0 && rise_ps[k] < real'(step_ns) * 1000.0 + 3000.0)
        $display("period_ps %0.3f at %0.3f", rise_ps[k] - rise_ps[k - 1], rise_ps[k]);
  end

endmodule
