// ----------------------------------------------------------------------
// sd_ndls.v  NDLS-style low-to-high level shifter
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sd_ndls (A, X);
  input  A;
  output X;

  assign X = A;

  // specify: written by sidrift.verilog from the unaged grid centre
  specify
    (A => X) = (0.5770, 0.3849);
  endspecify
endmodule
