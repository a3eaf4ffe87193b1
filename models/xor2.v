// Behavioural model of xor2 (schematics/xor2.cdl): X = A xor B.
`timescale 1ps/1ps
module xor2(A, B, X);
  input A, B;
  output X;
  assign X = A ^ B;
endmodule
