package beta_pkg;
  import zeta_pkg::*;
  localparam int DOUBLE = 2 * WIDTH;
endpackage
