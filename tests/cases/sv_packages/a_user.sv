module a_user import zeta_pkg::*; (output logic [WIDTH-1:0] q);
  assign q = '0;
endmodule
