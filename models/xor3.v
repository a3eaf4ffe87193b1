// Behavioural model of xor3 (schematics/xor3.cdl): three-input parity, X = A xor B xor C.
`timescale 1ps/1ps
module xor3(A, B, C, X);
  input A, B, C;
  output X;
  assign X = A ^ B ^ C;
endmodule
