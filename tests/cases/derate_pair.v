// ----------------------------------------------------------------------
// derate_pair.v  One inverter and one buffer, each between two ports
// ----------------------------------------------------------------------

module derate_pair (a, b, y, x);
  input  a;
  input  b;
  output y;
  output x;

  sd_inv u_inv (.A(a), .Y(y));
  sd_buf u_buf (.A(b), .X(x));
endmodule
