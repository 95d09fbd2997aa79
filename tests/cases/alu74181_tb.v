// ----------------------------------------------------------------------
// alu74181_tb.v  Reference check of the 74181-style ALU
// ----------------------------------------------------------------------

module alu74181_tb;
  reg  [3:0] A;
  reg  [3:0] B;
  reg  [3:0] S;
  reg        M;
  reg        Cn;
  wire [3:0] F;
  wire       Cn4;
  wire       AeqB;
  wire       P;
  wire       G;

  reg  [3:0] p;
  reg  [3:0] g;
  reg  [4:0] sum;
  reg  [4:0] group;
  reg  [3:0] expected;
  integer    vector;
  integer    errors;
  integer    checks;

  alu74181 dut (.A(A), .B(B), .S(S), .M(M), .Cn(Cn), .F(F), .Cn4(Cn4), .AeqB(AeqB), .P(P), .G(G));

  // Reference model
  // Each g bit lies inside its p bit, so p plus g has the half sums p & ~g
  // of the slices; logic mode puts out their inverse.
  task reference;
    begin
      p     = A | B & {4{S[0]}} | ~B & {4{S[1]}};
      g     = A & B & {4{S[3]}} | A & ~B & {4{S[2]}};
      sum   = p + g + !Cn;
      group = p + g;
      expected = M ? ~(p & ~g) : sum[3:0];
    end
  endtask

  task compare;
    input [3:0]    value;
    input [3:0]    wanted;
    input [12*8:1] label;
    begin
      checks = checks + 1;
      if (value !== wanted) begin
        errors = errors + 1;
        $display("FAIL %0s: A %h B %h S %b M %b Cn %b F %h, expected %h", label, A, B, S, M, Cn, value, wanted);
      end
    end
  endtask

  initial begin
    errors = 0;
    checks = 0;

    // Exhaustive against the model
    for (vector = 0; vector < 16384; vector = vector + 1) begin
      {A, B, S, M, Cn} = vector;
      #1;
      reference;
      compare(F,    expected,  "F");
      compare(Cn4,  !sum[4],   "Cn4");
      compare(G,    !group[4], "G");
      compare(P,    ~&p,       "P");
      compare(AeqB, &F,        "AeqB");
    end

    // Datasheet functions
    for (vector = 0; vector < 256; vector = vector + 1) begin
      {A, B} = vector;
      M = 0; Cn = 1; S = 4'b1001; #1; compare(F,    A + B,          "add");
      M = 0; Cn = 0; S = 4'b0110; #1; compare(F,    A - B,          "subtract");
      M = 0; Cn = 1; S = 4'b0110; #1; compare(AeqB, A == B,         "equal");
      M = 0; Cn = 1; S = 4'b0000; #1; compare(F,    A,              "pass");
      M = 0; Cn = 1; S = 4'b1111; #1; compare(F,    A - 1,          "decrement");
      M = 0; Cn = 1; S = 4'b1100; #1; compare(F,    A + A,          "double");
      M = 0; Cn = 1; S = 4'b1001; #1; compare(Cn4,  !(A + B > 15),  "carry");
      M = 1;         S = 4'b0000; #1; compare(F,    ~A,             "not");
      M = 1;         S = 4'b1011; #1; compare(F,    A & B,          "and");
      M = 1;         S = 4'b1110; #1; compare(F,    A | B,          "or");
      M = 1;         S = 4'b0110; #1; compare(F,    A ^ B,          "xor");
      M = 1;         S = 4'b1001; #1; compare(F,    ~(A ^ B),       "xnor");
    end

    if (errors == 0)
      $display("PASS %0d checks", checks);
    else
      $display("FAIL %0d of %0d checks", errors, checks);
    $finish;
  end
endmodule
