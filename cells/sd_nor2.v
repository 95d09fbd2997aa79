// ----------------------------------------------------------------------
// sd_nor2.v  Two-input NOR, low domain
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sd_nor2 (A, B, Y);
  input  A;
  input  B;
  output Y;

  assign Y = ~(A | B);

  // specify: written by sidrift.verilog from the unaged grid centre
  specify
    (A => Y) = (0.3735, 0.2694);
    (B => Y) = (0.3171, 0.2442);
  endspecify
endmodule
