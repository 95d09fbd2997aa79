// ----------------------------------------------------------------------
// sd_buf.v  Buffer, low domain
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sd_buf (A, X);
  input  A;
  output X;

  assign X = A;

  // specify: written by sidrift.verilog from the unaged grid centre
  specify
    (A => X) = (0.3238, 0.3234);
  endspecify
endmodule
