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
    (A => X) = (0.3078, 0.3149);
  endspecify
endmodule
