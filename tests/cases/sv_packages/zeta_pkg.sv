package zeta_pkg;
  localparam int WIDTH = 4;
endpackage
