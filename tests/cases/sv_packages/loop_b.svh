package loop_b;
  localparam int B = loop_a::A;
endpackage
