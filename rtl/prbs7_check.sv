module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        valid,
  input  logic [7:0]  data,
  output logic [15:0] errors
);

  // history_q[j] is bit n-7+j, so history_q[6] is the latest bit received
  logic [6:0]  history_q;
  logic        primed_q, primed;
  logic [14:0] bits;
  logic [7:0]  miss, miss_q;
  logic [15:0] errors_q;
  logic [3:0]  miss_count;

  function automatic logic [3:0] ones(input logic [7:0] value);
    logic [3:0] total;
    total = '0;
    for (int i = 0; i < 8; i++) begin
      total = total + {3'd0, value[i]};
    end
    return total;
  endfunction

  // check each bit against the two received bits 7 and 6 before it
  // The history holds the received bits, not predicted ones, so the checker locks to any
  // phase of the sequence and one wrong bit costs three errors.
  assign primed = primed_q && !restart;
  assign bits   = {data, history_q};

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      miss[i] = (bits[i + 7] != (bits[i] ^ bits[i + 1])) && (primed || i == 7);
    end
  end

  // count, saturating
  assign miss_count = ones(miss_q);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q <= '0;
      primed_q  <= 1'b0;
      miss_q    <= '0;
      errors_q  <= '0;
    end else begin
      if (valid) begin
        history_q <= data[7:1];
        primed_q  <= 1'b1;
        miss_q    <= miss;
      end else begin
        primed_q  <= primed;
        miss_q    <= '0;
      end
      if (restart) begin
        errors_q <= '0;
      end else if (errors_q > 16'hffff - {12'd0, miss_count}) begin
        errors_q <= 16'hffff;
      end else begin
        errors_q <= errors_q + {12'd0, miss_count};
      end
    end
  end

  assign errors = errors_q;

endmodule
