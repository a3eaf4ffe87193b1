// Behavioural model of eq4 (schematics/eq4.cdl): EQ = ({A3,A2,A1,A0} == {B3,B2,B1,B0}).
`timescale 1ps/1ps
module eq4(A0, A1, A2, A3, B0, B1, B2, B3, EQ);
  input A0, A1, A2, A3, B0, B1, B2, B3;
  output EQ;
  assign EQ = ({A3, A2, A1, A0} == {B3, B2, B1, B0});
endmodule
