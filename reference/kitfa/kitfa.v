// kitfa, the kit reference full adder of kit cells
module kitfa (X, Y, Cin, Sum, Cout);
  input X, Y, Cin;
  output Sum, Cout;
  wire P;
  assign P = X ^ Y;
  assign Sum = P ^ Cin;
  assign Cout = P ? Cin : X;
endmodule
