// Behavioural model of xnor2 (schematics/xnor2.cdl): Y = A xnor B.
`timescale 1ps/1ps
module xnor2(A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A ^ B);
endmodule
