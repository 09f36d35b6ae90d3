module code_register import golane_pkg::*; (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 step_up,
  input  logic                 step_down,
  output logic [CODE_BITS-1:0] code,
  output logic [UNITS-1:0]     code_u
);

  logic [CODE_BITS-1:0] code_q, code_d;
  logic [UNITS-1:0]     code_u_q, code_u_d;

  function automatic logic [UNITS-1:0] thermometer(input logic [CODE_BITS-1:0] value);
    return ~({UNITS{1'b1}} << value);
  endfunction

  // one step a cycle, clamped at both ends
  always_comb begin
    code_d = code_q;
    if (step_up && !step_down && code_q != CODE_MAX) begin
      code_d = code_q + 1'b1;
    end else if (step_down && !step_up && code_q != '0) begin
      code_d = code_q - 1'b1;
    end
  end

  // Every unit flop is loaded from the next binary code, so a step changes exactly one pin of
  // the delay line and an edge in flight never sees more than one unit switch.
  assign code_u_d = thermometer(code_d);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q   <= CODE_MIDDLE;
      code_u_q <= thermometer(CODE_MIDDLE);
    end else begin
      code_q   <= code_d;
      code_u_q <= code_u_d;
    end
  end

`ifndef SYNTHESIS
  logic [UNITS-1:0] changed;
  assign changed = code_u_q ^ code_u_d;

  always @(posedge clk or negedge rst_n) begin
    if (rst_n) begin
      assert ((changed & (changed - 1'b1)) == '0)
        else $error("code register: more than one unit switched");
      assert (code_u_q == thermometer(code_q))
        else $error("code register: units disagree with code %0d", code_q);
    end
  end
`endif

  assign code   = code_q;
  assign code_u = code_u_q;

endmodule
