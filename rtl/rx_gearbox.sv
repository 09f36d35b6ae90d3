module rx_gearbox import golane_pkg::*; (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  data,
  input  logic        hunt_start,
  output logic [15:0] word,
  output logic        word_valid,
  output logic        word_marker
);

  // history_q[47:40] is the latest byte, bit 0 the earliest bit of the oldest
  logic [47:0] history_q;
  logic        word_phase_q;
  logic [3:0]  slip_q, slip_now;
  logic        armed_q, found_q, pending_q;
  logic [2:0]  found_bit_q;
  logic [30:0] marker_tail;
  logic [7:0]  match;
  logic        found;
  logic [2:0]  found_bit;
  logic        tag;
  logic [15:0] word_q;
  logic        word_valid_q, word_marker_q;

  // marker end in the latest byte
  // A match at bit j is the tail of a ones word and the whole last word, which is 16 ones and
  // then 15 zeros with the last zero at bit j, so the next word starts at bit j+1.
  assign marker_tail = {MARKER_LAST, MARKER_ONES[15:1]};

  always_comb begin
    for (int j = 0; j < 8; j++) begin
      match[j] = history_q[10 + j +: 31] == marker_tail;
    end
  end

  always_comb begin
    found     = 1'b0;
    found_bit = '0;
    for (int j = 7; j >= 0; j--) begin
      if (match[j]) begin
        found     = 1'b1;
        found_bit = 3'(j);
      end
    end
  end

  // slip for this word
  // The word phase never moves, so the buffer behind sees one word every second cycle
  // throughout. A marker found in the cycle before a word is taken from the second latest
  // byte (slip 8..15); one found a cycle earlier is taken from the third (slip 0..7).
  always_comb begin
    slip_now = slip_q;
    tag      = pending_q;
    if (found_q && word_phase_q) begin
      slip_now = {1'b1, found_bit_q};
      tag      = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q     <= '0;
      word_phase_q  <= 1'b0;
      slip_q        <= 4'd8;
      armed_q       <= 1'b0;
      found_q       <= 1'b0;
      found_bit_q   <= '0;
      pending_q     <= 1'b0;
      word_q        <= '0;
      word_valid_q  <= 1'b0;
      word_marker_q <= 1'b0;
    end else begin
      history_q    <= {data, history_q[47:8]};
      word_phase_q <= !word_phase_q;

      // hunt
      found_q     <= armed_q && found;
      found_bit_q <= found_bit;
      if (hunt_start) begin
        armed_q <= 1'b1;
      end else if (found) begin
        armed_q <= 1'b0;
      end

      // word out
      if (found_q && !word_phase_q) begin
        slip_q    <= {1'b0, found_bit_q};
        pending_q <= 1'b1;
      end else if (word_phase_q) begin
        slip_q    <= slip_now;
        pending_q <= 1'b0;
      end
      word_valid_q  <= word_phase_q;
      word_marker_q <= word_phase_q && tag;
      if (word_phase_q) begin
        word_q <= history_q[9 + slip_now +: 16];
      end
    end
  end

  assign word        = word_q;
  assign word_valid  = word_valid_q;
  assign word_marker = word_marker_q;

endmodule
