// ----------------------------------------------------------------------
// alu74181.v  74181-style 4-bit ALU, test design
// ----------------------------------------------------------------------

// Cn, Cn4, P and G are active low, as on the 74181 with active-high data
module alu74181 (A, B, S, M, Cn, F, Cn4, AeqB, P, G);
  input  [3:0] A;
  input  [3:0] B;
  input  [3:0] S;
  input        M;
  input        Cn;
  output [3:0] F;
  output       Cn4;
  output       AeqB;
  output       P;
  output       G;

  wire   [3:0] E;
  wire   [3:0] D;
  wire   [3:0] H;
  wire   [4:0] N;

  // Bit slices
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : slice
      assign E[i] = ~(A[i] & B[i] & S[3] | A[i] & ~B[i] & S[2]);
      assign D[i] = ~(A[i] | B[i] & S[0] | ~B[i] & S[1]);
      assign H[i] = E[i] ^ D[i];
      assign F[i] = H[i] ^ ~(~M & N[i]);
    end
  endgenerate

  // Carry lookahead
  assign N[0] = Cn;
  assign N[1] = D[0] | E[0] & Cn;
  assign N[2] = D[1] | E[1] & D[0] | E[1] & E[0] & Cn;
  assign N[3] = D[2] | E[2] & D[1] | E[2] & E[1] & D[0] | E[2] & E[1] & E[0] & Cn;
  assign N[4] = D[3] | E[3] & D[2] | E[3] & E[2] & D[1] | E[3] & E[2] & E[1] & D[0]
              | E[3] & E[2] & E[1] & E[0] & Cn;

  // Group outputs
  assign G    = D[3] | E[3] & D[2] | E[3] & E[2] & D[1] | E[3] & E[2] & E[1] & D[0]
              | E[3] & E[2] & E[1] & E[0];
  assign P    = D[3] | D[2] | D[1] | D[0];
  assign Cn4  = N[4];
  assign AeqB = &F;
endmodule
