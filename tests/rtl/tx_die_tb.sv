`timescale 1ps/10fs

module tx_die_tb;
  import golane_pkg::*;

  localparam int FOLLOW_TIMEOUT = 2000;
  localparam int MAX_BYTES = 2048;
  localparam int DATA_WORDS = 48;
  localparam real CORE_PERIOD = 1332.0;
  localparam real CK6_PERIOD = CORE_PERIOD / 8.0;

  int  mode_timeout = 0;
  int  early_clocks = 0;
  int  sb_delay = 0;
  int  rx_phase = 300;
  int  seed = 1;
  int  errors = 0;

  // dut
  logic              clk_core = 0, rst_n = 1;
  logic [15:0][15:0] core_word;
  logic              link_up;
  logic [17:0]       ser_ck1g5 = '0;
  logic [17:0][7:0]  ser_d;
  logic              sb_out_clk, sb_out_data, sb_in_clk, sb_in_data;

  tx_die #(.FOLLOW_TIMEOUT(FOLLOW_TIMEOUT)) dut (.*);

  // receiver die side of the sideband
  logic    clk_word = 0;
  logic    rx_send = 0, rx_busy, ack_valid, ack_parity_error;
  sb_msg_t rx_msg, ack_msg;
  logic    rx_sb_clk, rx_sb_data, corrupt = 0;
  logic    ack_wire_clk = 0, ack_wire_data = 0, req_wire_clk = 0, req_wire_data = 0;

  sideband_tx u_rx_sender (.clk(clk_word), .rst_n, .send(rx_send), .msg(rx_msg), .busy(rx_busy),
                           .sb_clk(rx_sb_clk), .sb_data(rx_sb_data));
  sideband_rx u_rx_receiver (.clk(clk_word), .rst_n, .sb_clk(ack_wire_clk),
                             .sb_data(ack_wire_data), .valid(ack_valid),
                             .parity_error(ack_parity_error), .msg(ack_msg));

  always @(rx_sb_clk) req_wire_clk <= #(sb_delay) rx_sb_clk;
  always @(rx_sb_data or corrupt) req_wire_data <= #(sb_delay) rx_sb_data ^ corrupt;
  always @(sb_out_clk) ack_wire_clk <= #(sb_delay) sb_out_clk;
  always @(sb_out_data) ack_wire_data <= #(sb_delay) sb_out_data;
  assign sb_in_clk  = req_wire_clk;
  assign sb_in_data = req_wire_data;

  // core clock, and a receiver word clock slightly off its frequency
  int lane_phase [18];

  initial begin
    void'($value$plusargs("timeout=%d", mode_timeout));
    void'($value$plusargs("early=%d", early_clocks));
    void'($value$plusargs("sb_delay=%d", sb_delay));
    void'($value$plusargs("rx_phase=%d", rx_phase));
    void'($value$plusargs("seed=%d", seed));
    void'($urandom(seed));
    for (int i = 0; i < 18; i++) lane_phase[i] = $urandom_range(0, 3);
    fork
      forever #(CORE_PERIOD / 2.0) clk_core = !clk_core;
      begin
        #(rx_phase);
        forever #(CORE_PERIOD / 2.0 + 1.0) clk_word = !clk_word;
      end
    join_none
  end

  // serializer clocks, each from its own ck6 edge
  // They start late unless +early=1, so every lane fifo starts behind a running writer.
  logic clocks_on = 0;

  initial if (early_clocks) #(20000) clocks_on = 1;

  for (genvar i = 0; i < 18; i++) begin : g_clock
    initial begin
      wait (clocks_on);
      #(lane_phase[i] * CK6_PERIOD);
      forever #(CORE_PERIOD / 4.0) ser_ck1g5[i] = !ser_ck1g5[i];
    end
  end

  // core words: logical lane in the top four bits, a count below
  logic [11:0] core_count = 0;
  real         core_sampled [4096];

  always_comb begin
    for (int l = 0; l < 16; l++) core_word[l] = {4'(l), core_count};
  end

  always @(posedge clk_core) begin
    core_sampled[core_count] = $realtime;
    core_count <= core_count + 1;
  end

  // serializer bytes and their launch times
  logic [7:0] lane_byte [18][MAX_BYTES];
  real        lane_time [18][MAX_BYTES];
  int         lane_bytes [18];
  logic       capture = 0;

  for (genvar i = 0; i < 18; i++) begin : g_capture
    initial lane_bytes[i] = 0;
    always @(posedge ser_ck1g5[i]) begin
      #1;
      if (capture && lane_bytes[i] < MAX_BYTES) begin
        lane_byte[i][lane_bytes[i]] = ser_d[i];
        lane_time[i][lane_bytes[i]] = $realtime;
        lane_bytes[i]++;
      end
    end
  end

  // marker entries leave tx_control on every lane in the same cycle
  int marker_cycles = 0;

  always @(posedge clk_core) begin
    int count;
    logic [17:0] entry;
    count = 0;
    for (int p = 0; p < 18; p++) begin
      entry = dut.entry[p];
      if (entry[17:16] == SRC_MARK_LAST) count++;
    end
    if (count != 0) begin
      marker_cycles++;
      if (count != 18) begin
        errors++;
        $display("error: marker on %0d lanes in one cycle", count);
      end
    end
  end

  // one request, one acknowledgement
  task automatic request(input msg_type_e kind, input logic [21:0] payload, input int flip_bit,
                         input bit expect_ack);
    sb_msg_t m;
    int      waited;
    m.kind = kind;
    m.lane = '0;
    m.payload = payload;
    m.parity = 1'b0;
    @(posedge clk_word);
    while (rx_busy) @(posedge clk_word);
    rx_msg <= m;
    rx_send <= 1;
    @(posedge clk_word);
    rx_send <= 0;
    if (flip_bit >= 0) begin
      repeat (flip_bit + 1) @(negedge rx_sb_clk);
      #(CORE_PERIOD / 4.0) corrupt = 1;
      @(negedge rx_sb_clk);
      #(CORE_PERIOD / 4.0) corrupt = 0;
    end
    waited = 0;
    while (!ack_valid && !ack_parity_error && waited < 256) begin
      @(posedge clk_word);
      waited++;
    end
    if (!expect_ack) begin
      if (waited < 256) begin
        errors++;
        $display("error: answer to a corrupted %s frame", kind.name());
      end
    end else if (waited >= 256 || ack_parity_error) begin
      errors++;
      $display("error: no acknowledgement of %s", kind.name());
    end else if (ack_msg.kind != MSG_ACK || ack_msg.payload[21:18] != kind
                 || ack_msg.payload[17:0] != payload[17:0]) begin
      errors++;
      $display("error: acknowledgement %h for %s %h", ack_msg, kind.name(), payload);
    end else begin
      $display("ack %s %0d words", kind.name(), waited);
    end
    repeat (4) @(posedge clk_word);
  endtask

  task automatic announce(input train_state_e state);
    request(MSG_STATE, 22'(state), -1, 1);
  endtask

  // keystream: state[j] is bit n+j, k[m] = k[m-2] ^ k[m-5] ^ k[m-8] ^ k[m-16] ^ k[m-21] ^ k[m-23]
  function automatic logic [22:0] keystream_step(input logic [22:0] state);
    logic [22:0] next;
    next = state;
    for (int n = 0; n < 16; n++) begin
      next = {next[21] ^ next[18] ^ next[15] ^ next[7] ^ next[2] ^ next[0], next[22:1]};
    end
    return next;
  endfunction

  function automatic logic [15:0] lane_word(input int lane, input int first);
    return {lane_byte[lane][first + 1], lane_byte[lane][first]};
  endfunction

  // after the run: marker, check words and data on every lane
  task automatic check_lanes(input int data_start, input int fail_a, input int fail_b);
    int  marker_at [18];
    real marker_time_min, marker_time_max;
    int  first_count [18];
    real latency_min, latency_max;
    int  markers;
    int  logical;
    int  prbs_errors;
    logic [22:0] key;

    marker_time_min = 1.0e12;
    marker_time_max = 0.0;
    latency_min = 1.0e12;
    latency_max = 0.0;
    logical = 0;
    for (int p = 0; p < 18; p++) begin
      // marker's last word: 0x01 then 0x00 after sixteen 0xff bytes
      marker_at[p] = -1;
      markers = 0;
      for (int n = 16; n + 1 < lane_bytes[p]; n++) begin
        if (lane_byte[p][n] == 8'h01 && lane_byte[p][n + 1] == 8'h00) begin
          bit ones;
          ones = 1;
          for (int j = 1; j <= 16; j++) if (lane_byte[p][n - j] != 8'hff) ones = 0;
          if (ones) begin
            markers++;
            if (marker_at[p] < 0) marker_at[p] = n;
          end
        end
      end
      if (markers != 1) begin
        errors++;
        $display("error: lane %0d carries %0d markers", p, markers);
        continue;
      end
      if (lane_time[p][marker_at[p]] < marker_time_min) marker_time_min = lane_time[p][marker_at[p]];
      if (lane_time[p][marker_at[p]] > marker_time_max) marker_time_max = lane_time[p][marker_at[p]];
      if (marker_at[p] + 2 * (data_start + DATA_WORDS) + 2 > lane_bytes[p]) begin
        errors++;
        $display("error: lane %0d ends before its data words", p);
        continue;
      end

      // PRBS7 on words 2 to 64 and the 16 words before data, on to the end for a spare
      prbs_errors = 0;
      begin
        int last;
        last = (p == fail_a || p == fail_b || logical >= 16) ? data_start + DATA_WORDS
                                                            : data_start;
        for (int k = 2; k < last; k++) begin
          logic [31:0] bits;
          if (k == 64) k = data_start - 16;
          bits = {lane_word(p, marker_at[p] + 2 * k), lane_word(p, marker_at[p] + 2 * k - 2)};
          if (bits[31:16] != (bits[24:9] ^ bits[25:10])) prbs_errors++;
        end
      end
      if (prbs_errors != 0) begin
        errors++;
        $display("error: lane %0d has %0d PRBS7 errors after the marker", p, prbs_errors);
      end

      // data from word data_start, descrambled with the logical lane's seed
      if (p == fail_a || p == fail_b || logical >= 16) begin
        $display("lane %0d unmapped, marker byte %0d", p, marker_at[p]);
        continue;
      end
      key = scrambler_seed(5'(logical));
      for (int k = 1; k < data_start; k++) key = keystream_step(key);
      for (int k = data_start; k < data_start + DATA_WORDS; k++) begin
        logic [15:0] word;
        word = lane_word(p, marker_at[p] + 2 * k) ^ key[15:0];
        key = keystream_step(key);
        if (k == data_start) first_count[logical] = int'(word[11:0]);
        if (word != {4'(logical), 12'(first_count[logical] + k - data_start)}) begin
          errors++;
          if (errors < 20) $display("error: lane %0d word %0d is %h", p, k, word);
        end
      end
      begin
        real latency;
        latency = lane_time[p][marker_at[p] + 2 * data_start] - core_sampled[first_count[logical]];
        if (latency < latency_min) latency_min = latency;
        if (latency > latency_max) latency_max = latency;
      end
      $display("lane %0d logical %0d marker byte %0d first data count %0d", p, logical,
               marker_at[p], first_count[logical]);
      logical++;
    end

    if (logical != 16) begin
      errors++;
      $display("error: %0d logical lanes found", logical);
    end
    for (int l = 1; l < logical; l++) begin
      if (first_count[l] != first_count[0]) begin
        errors++;
        $display("error: logical lane %0d starts at count %0d, lane 0 at %0d", l, first_count[l],
                 first_count[0]);
      end
    end
    $display("marker_spread_ps %0.1f", marker_time_max - marker_time_min);
    $display("core_to_byte_ps %0.1f %0.1f", latency_min, latency_max);
    if (marker_time_max - marker_time_min > 2.0 * CORE_PERIOD) begin
      errors++;
      $display("error: markers spread over more than two words");
    end
  endtask

  // receiver die sequence
  initial begin
    #1 rst_n = 0;
    #15000 rst_n = 1;
    repeat (100) @(posedge clk_word);

    if (mode_timeout) begin
      // silent receiver: the follower times out and ignores all but HELLO
      request(MSG_HELLO, '0, -1, 1);
      repeat (FOLLOW_TIMEOUT + 100) @(posedge clk_word);
      if (dut.u_control.u_follower.state != ST_FAILED) begin
        errors++;
        $display("error: follower in state %0d after the time-out",
                 dut.u_control.u_follower.state);
      end
      announce(ST_CAL);
      request(MSG_MARKER, 22'(DATA_START), -1, 1);
      repeat (100) @(posedge clk_word);
      if (dut.u_control.u_follower.state != ST_FAILED || marker_cycles != 0) begin
        errors++;
        $display("error: a failed follower took a request");
      end
      request(MSG_HELLO, '0, -1, 1);
      if (dut.u_control.u_follower.state != ST_LINKUP) begin
        errors++;
        $display("error: HELLO does not restart the follower");
      end
      $display("errors %0d", errors);
      $finish;
    end

    // a corrupted HELLO goes unanswered, the resend is acknowledged
    request(MSG_HELLO, '0, 5, 0);
    request(MSG_HELLO, '0, -1, 1);
    announce(ST_REPAIR);
    clocks_on = 1'b1;
    // physical lanes 3 and 10 fail
    request(MSG_MAP, 22'({1'b1, 5'd10, 1'b1, 5'd3}), -1, 1);
    announce(ST_MARKER);
    capture = 1;
    request(MSG_MARKER, 22'(DATA_START), -1, 1);
    request(MSG_MARKER, 22'(DATA_START), -1, 1);
    announce(ST_CHECK);
    if (link_up) begin
      errors++;
      $display("error: link_up before data mode");
    end
    announce(ST_DATA);
    repeat (4) @(posedge clk_core);
    if (!link_up) begin
      errors++;
      $display("error: no link_up in data mode");
    end
    repeat (int'(DATA_START) + DATA_WORDS + 40) @(posedge clk_core);
    if (marker_cycles != 1) begin
      errors++;
      $display("error: %0d marker cycles in tx_control", marker_cycles);
    end
    $display("analysis at %0t", $realtime);
    check_lanes(int'(DATA_START), 3, 10);
    $display("errors %0d", errors);
    $finish;
  end

  initial begin
    #(64'd40000000);
    $display("error: bench time-out");
    $display("errors %0d", errors + 1);
    $finish;
  end

endmodule
