// ----------------------------------------------------------------------
// sd_nand2.v  Two-input NAND, low domain
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sd_nand2 (A, B, Y);
  input  A;
  input  B;
  output Y;

  assign Y = ~(A & B);

  // specify: written by sidrift.verilog from the unaged grid centre
  specify
    (A => Y) = (0.2488, 0.3378);
    (B => Y) = (0.2598, 0.3450);
  endspecify
endmodule
