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
    (A => Y) = (0.3569, 0.2421);
    (B => Y) = (0.2995, 0.2249);
  endspecify
endmodule
