module lane_map
  import golane_pkg::*;
(
  input  logic [4:0]        fail_a,
  input  logic              fail_a_valid,
  input  logic [4:0]        fail_b,
  input  logic              fail_b_valid,
  output logic [17:0][4:0]  logical_lane,
  output logic [15:0][4:0]  physical_lane
);

  // logical lane k is the k-th physical lane that is not failing
  function automatic logic [17:0][4:0] number_lanes(input logic [17:0] failing);
    logic [17:0][4:0] result;
    logic [4:0]       next;
    next = '0;
    for (int p = 0; p < 18; p++) begin
      if (failing[p] || next == 5'd16) begin
        result[p] = UNMAPPED;
      end else begin
        result[p] = next;
        next      = next + 5'd1;
      end
    end
    return result;
  endfunction

  function automatic logic [15:0][4:0] invert(input logic [17:0][4:0] logical);
    logic [15:0][4:0] result;
    logic [4:0]       index;
    result = '0;
    for (int p = 0; p < 18; p++) begin
      index = logical[p];
      if (index != UNMAPPED) begin
        result[index[3:0]] = 5'(p);
      end
    end
    return result;
  endfunction

  logic [17:0] failing;

  always_comb begin
    for (int p = 0; p < 18; p++) begin
      failing[p] = (fail_a_valid && fail_a == 5'(p)) || (fail_b_valid && fail_b == 5'(p));
    end
  end

  assign logical_lane  = number_lanes(failing);
  assign physical_lane = invert(logical_lane);

endmodule
