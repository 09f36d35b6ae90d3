`timescale 1ps/1ps

module rx_control_map_tb;
  import golane_pkg::*;

  logic [17:0]       failing;
  logic [4:0]        fail_count, fail_a, fail_b;
  logic              too_many, fail_a_valid, fail_b_valid;
  logic [17:0]       mapped;
  logic [17:0][4:0]  logical_rx, logical_tx;
  logic [15:0][4:0]  physical_rx, physical_tx;
  int                cases = 0;
  int                errors = 0;

  lane_repair u_repair (
    .failing             (failing),
    .fail_count          (fail_count),
    .too_many            (too_many),
    .fail_a              (fail_a),
    .fail_a_valid        (fail_a_valid),
    .fail_b              (fail_b),
    .fail_b_valid        (fail_b_valid),
    .mapped              (mapped),
    .logical_of_physical (logical_rx),
    .physical_of_logical (physical_rx)
  );

  lane_map u_map (
    .fail_a        (fail_a),
    .fail_a_valid  (fail_a_valid),
    .fail_b        (fail_b),
    .fail_b_valid  (fail_b_valid),
    .logical_lane  (logical_tx),
    .physical_lane (physical_tx)
  );

  task automatic check(input logic [17:0] set);
    int expected_count;
    int next;
    failing = set;
    #1;
    cases++;
    expected_count = $countones(set);
    if (fail_count != 5'(expected_count) || too_many != (expected_count > 2)) begin
      errors++;
      $display("error: failing %h count %0d", set, fail_count);
    end
    if (logical_rx != logical_tx || physical_rx != physical_tx) begin
      errors++;
      $display("error: failing %h maps differ", set);
    end

    // logical k on the k-th good lane, spares left unmapped
    next = 0;
    for (int p = 0; p < 18 && expected_count <= 2; p++) begin
      if (!set[p] && next < 16) begin
        if (logical_rx[p] != 5'(next) || physical_rx[next] != 5'(p) || !mapped[p]) errors++;
        next++;
      end else if (logical_rx[p] != UNMAPPED || mapped[p]) begin
        errors++;
      end
    end
  endtask

  // every pair of failing lanes against the TX die's map
  initial begin
    check('0);
    for (int a = 0; a < 18; a++) begin
      check(18'(1) << a);
      for (int b = a + 1; b < 18; b++) check((18'(1) << a) | (18'(1) << b));
    end
    check(18'h00007);
    $display("map_cases = %0d", cases);
    $display("map_errors = %0d", errors);
    $finish;
  end

endmodule
