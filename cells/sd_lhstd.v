// ----------------------------------------------------------------------
// sd_lhstd.v  Standard low-to-high level shifter
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sd_lhstd (A, X);
  input  A;
  output X;

  assign X = A;

  // specify: written by sidrift.verilog from the unaged grid centre
  specify
    (A => X) = (0.5236, 0.4959);
  endspecify
endmodule
