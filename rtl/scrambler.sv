module scrambler (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        seed_load,
  input  logic [22:0] seed,
  input  logic        step,
  input  logic [15:0] data_in,
  output logic [15:0] data_out
);

  // state_q[j] is keystream bit n+j, so the present word uses state_q[15:0]
  logic [22:0] state_q;
  logic [15:0] ahead;

  // k[m] = k[m-2] ^ k[m-5] ^ k[m-8] ^ k[m-16] ^ k[m-21] ^ k[m-23]
  // taps[m] marks the state bits whose sum is keystream bit n+m; bits 23 to 38 are kept, flat
  // because Icarus takes no packed array parameter.
  function automatic logic [16*23-1:0] step_taps();
    logic [38:0][22:0] taps;
    for (int m = 0; m < 23; m++) begin
      taps[m] = 23'd1 << m;
    end
    for (int m = 23; m < 39; m++) begin
      taps[m] = taps[m-2] ^ taps[m-5] ^ taps[m-8] ^ taps[m-16] ^ taps[m-21] ^ taps[m-23];
    end
    return taps[38:23];
  endfunction

  localparam logic [16*23-1:0] TAPS = step_taps();

  // keystream bits n+23 to n+38
  for (genvar i = 0; i < 16; i++) begin : g_ahead
    assign ahead[i] = ^(state_q & TAPS[23*i +: 23]);
  end

  assign data_out = data_in ^ state_q[15:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= 23'h1;
    end else if (seed_load) begin
      state_q <= seed;
    end else if (step) begin
      state_q <= {ahead, state_q[22:16]};
    end
  end

endmodule
