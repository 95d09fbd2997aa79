// ----------------------------------------------------------------------
// sd_dsls.v  Dual-step level-up shifter
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sd_dsls (A, X);
  input  A;
  output X;

  assign X = A;

  // specify: written by sidrift.verilog from the unaged grid centre
  specify
    (A => X) = (0.3630, 0.1261);
  endspecify
endmodule
