// ----------------------------------------------------------------------
// sd_inv.v  Inverter, low domain
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sd_inv (A, Y);
  input  A;
  output Y;

  assign Y = ~A;

  // specify: written by sidrift.verilog from the unaged grid centre
  specify
    (A => Y) = (0.2594, 0.2701);
  endspecify
endmodule
