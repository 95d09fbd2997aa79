// ----------------------------------------------------------------------
// alu74181_mapped_tb.v  Mapped ALU netlist against the RTL
// ----------------------------------------------------------------------

module bench;
  parameter VECTORS = {{vectors}};

  reg  [13:0] vector;
  wire [7:0]  rtl;
  wire [7:0]  gates;
  integer     count;
  integer     errors;

  alu74181 reference (.A(vector[13:10]), .B(vector[9:6]), .S(vector[5:2]), .M(vector[1]), .Cn(vector[0]),
                      .F(rtl[3:0]), .Cn4(rtl[4]), .AeqB(rtl[5]), .P(rtl[6]), .G(rtl[7]));
  alu74181_mapped mapped (.A(vector[13:10]), .B(vector[9:6]), .S(vector[5:2]), .M(vector[1]), .Cn(vector[0]),
                          .F(gates[3:0]), .Cn4(gates[4]), .AeqB(gates[5]), .P(gates[6]), .G(gates[7]));

  // Every input combination, one per time unit
  initial begin
    errors = 0;
    for (count = 0; count < VECTORS; count = count + 1) begin
      vector = count;
      #1;
      if (gates !== rtl || ^rtl === 1'bx) begin
        errors = errors + 1;
        $display("DIFFERS vector %h rtl %b mapped %b", vector, rtl, gates);
      end
    end
    $display("CHECKED %0d ERRORS %0d", count, errors);
    $finish;
  end
endmodule
