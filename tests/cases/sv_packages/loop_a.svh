package loop_a;
  localparam int A = loop_b::B;
endpackage
