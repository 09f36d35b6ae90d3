module lane_repair import golane_pkg::*; (
  input  logic [LANES-1:0]                failing,
  output logic [4:0]                      fail_count,
  output logic                            too_many,
  output logic [4:0]                      fail_a,
  output logic                            fail_a_valid,
  output logic [4:0]                      fail_b,
  output logic                            fail_b_valid,
  output logic [LANES-1:0]                mapped,
  output logic [LANES-1:0][4:0]           logical_of_physical,
  output logic [LOGICAL_LANES-1:0][4:0]   physical_of_logical
);

  logic [LANES-1:0] excluded;

  // two lowest failing lanes
  always_comb begin
    fail_count = '0;
    fail_a = '0;
    fail_a_valid = 1'b0;
    fail_b = '0;
    fail_b_valid = 1'b0;
    for (int p = 0; p < LANES; p++) begin
      if (failing[p]) begin
        if (!fail_a_valid) begin
          fail_a = 5'(p);
          fail_a_valid = 1'b1;
        end else if (!fail_b_valid) begin
          fail_b = 5'(p);
          fail_b_valid = 1'b1;
        end
        fail_count = fail_count + 5'd1;
      end
    end
  end

  assign too_many = fail_count > 5'd2;

  // The map is built from the two reported lanes alone, as the MAP payload carries them, so
  // both dies derive it from the same two numbers.
  always_comb begin
    excluded = '0;
    if (fail_a_valid) excluded[fail_a] = 1'b1;
    if (fail_b_valid) excluded[fail_b] = 1'b1;
  end

  // rank of each good lane
  always_comb begin
    logic [4:0] rank;
    rank = '0;
    mapped = '0;
    logical_of_physical = '0;
    for (int p = 0; p < LANES; p++) begin
      logical_of_physical[p] = UNMAPPED;
      if (!excluded[p] && rank < 5'(LOGICAL_LANES)) begin
        mapped[p] = 1'b1;
        logical_of_physical[p] = rank;
      end
      if (!excluded[p]) rank = rank + 5'd1;
    end
  end

  always_comb begin
    physical_of_logical = '0;
    for (int k = 0; k < LOGICAL_LANES; k++) begin
      for (int p = 0; p < LANES; p++) begin
        if (mapped[p] && logical_of_physical[p] == 5'(k)) physical_of_logical[k] = 5'(p);
      end
    end
  end

endmodule
